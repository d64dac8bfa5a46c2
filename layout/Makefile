# drawn blocks, made from the project root

PDK_ROOT ?= /opt/pdk
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT ?= build/layout
PYTHON_EXE ?= python3
export LAYOUT_DIR := $(LAYOUT)

.PHONY: layout master_int_png biquad1_png clean_layout

layout: $(LAYOUT)/master_int.mag $(LAYOUT)/biquad1.mag

$(LAYOUT)/gm_unit.mag: layout/gm_unit.tcl circuits/gm_unit.sp
	$(MAGIC) layout/gm_unit.tcl

$(LAYOUT)/cap_bank_master.mag $(LAYOUT)/cap_bank_node1.mag $(LAYOUT)/cap_bank_node2.mag &: layout/cap_bank.tcl circuits/cap_bank.sp
	$(MAGIC) layout/cap_bank.tcl

$(LAYOUT)/master_int.mag: layout/master_int.tcl layout/gm_unit.tcl layout/extblock.py circuits/master_int.sp $(LAYOUT)/gm_unit.mag $(LAYOUT)/cap_bank_master.mag
	$(MAGIC) layout/master_int.tcl

$(LAYOUT)/gm_input.mag: layout/gm_input.tcl circuits/gm_input.sp
	$(MAGIC) layout/gm_input.tcl

$(LAYOUT)/cmfb_1p26.mag $(LAYOUT)/cmfb_1p42.mag &: layout/cmfb.tcl circuits/cmfb.sp
	$(MAGIC) layout/cmfb.tcl

$(LAYOUT)/biquad1.mag: layout/biquad1.tcl layout/extblock.py circuits/biquad1.sp $(LAYOUT)/gm_unit.mag $(LAYOUT)/gm_input.mag \
		$(LAYOUT)/cmfb_1p26.mag $(LAYOUT)/cmfb_1p42.mag $(LAYOUT)/cap_bank_node1.mag $(LAYOUT)/cap_bank_node2.mag
	$(MAGIC) layout/biquad1.tcl

master_int_png: $(LAYOUT)/master_int.mag layout/layout_png.py
	$(PYTHON_EXE) layout/layout_png.py $(LAYOUT)/master_int.gds doc/master_int_layout.png

biquad1_png: $(LAYOUT)/biquad1.mag layout/layout_png.py
	$(PYTHON_EXE) layout/layout_png.py $(LAYOUT)/biquad1.gds doc/biquad1_layout.png

clean_layout:
	rm -rf $(LAYOUT)
