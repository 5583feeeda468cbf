LAYOUT_BUILD := build/layout
LAYOUT_SCRIPTS := $(wildcard layout/*.tcl)
LAYOUT_GDS := $(patsubst layout/%.tcl,$(LAYOUT_BUILD)/%.gds,$(LAYOUT_SCRIPTS))
LAYOUT_PNG := $(patsubst layout/%.tcl,doc/layout_%.png,$(LAYOUT_SCRIPTS))
LAYOUT_TEST := build/test_layout
MAGIC ?= magic
KLAYOUT ?= klayout
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout layout-rules layout-ratio test-layout layout-png

layout: $(LAYOUT_GDS)

# magic leaves with status 0 after a failed script, so the old GDS goes first
# and the new one must be there
$(LAYOUT_BUILD)/%.gds: layout/%.tcl
	mkdir -p $(LAYOUT_BUILD)
	rm -f $@
	LAYOUT_GDS=$@ $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	test -f $@

layout-rules: $(LAYOUT_GDS)
	$(PYTHON_EXE) layout/rules.py $(LAYOUT_GDS)

# cin over cf of the extracted capacitor array in each gain mode
layout-ratio: $(LAYOUT_BUILD)/cds_caps.gds
	$(SIGNOFF) extract signoff/cds_caps.toml
	$(PYTHON_EXE) layout/ratio.py build/extracted/cds_caps.spice

test-layout:
	rm -rf $(LAYOUT_TEST)
	$(PYTHON_EXE) tests/cases/layout_rules_cases.py $(LAYOUT_TEST)
	$(PYTHON_EXE) tests/layout/test_rules.py $(LAYOUT_TEST)
	$(PYTHON_EXE) tests/layout/test_ratio.py $(LAYOUT_TEST)/ratio

layout-png: $(LAYOUT_PNG)

doc/layout_%.png: $(LAYOUT_BUILD)/%.gds layout/picture.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r layout/picture.py -rd gds=$< -rd png=$@
