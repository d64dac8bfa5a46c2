# drawn blocks, made from the project root

PDK_ROOT ?= /opt/pdk
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT := build/layout
PYTHON_EXE ?= python3

.PHONY: layout master_int_png clean_layout

layout: $(LAYOUT)/master_int.mag

$(LAYOUT)/gm_unit.mag: layout/gm_unit.tcl circuits/gm_unit.sp
	$(MAGIC) layout/gm_unit.tcl

$(LAYOUT)/cap_bank_master.mag $(LAYOUT)/cap_bank_node1.mag $(LAYOUT)/cap_bank_node2.mag &: layout/cap_bank.tcl circuits/cap_bank.sp
	$(MAGIC) layout/cap_bank.tcl

$(LAYOUT)/master_int.mag: layout/master_int.tcl layout/extblock.py circuits/master_int.sp $(LAYOUT)/gm_unit.mag $(LAYOUT)/cap_bank_master.mag
	$(MAGIC) layout/master_int.tcl

# other drawn cells follow the same pattern, one script a cell
$(LAYOUT)/%.mag: layout/%.tcl
	$(MAGIC) layout/$*.tcl

master_int_png: $(LAYOUT)/master_int.mag layout/layout_png.py
	$(PYTHON_EXE) layout/layout_png.py $(LAYOUT)/master_int.gds doc/master_int_layout.png

clean_layout:
	rm -rf $(LAYOUT)
