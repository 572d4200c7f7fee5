#------------------------------------------------------------------------------
# Makefile   hubshunt rail clamp benches, tests and sign-off
#------------------------------------------------------------------------------
CONFIG  = signoff/hubshunt.toml
PYTHON ?= python3
BLOCKS  = array bias detector delay driver standby

.PHONY: hbm test signoff array check-array blocks $(addprefix block-,$(BLOCKS))

#------------------------------------------------------------------------------
# Main job
#------------------------------------------------------------------------------
hbm: layout
	signoff sim $(CONFIG) hbm --corner tt --out build/hbm

#------------------------------------------------------------------------------
# Tests
#------------------------------------------------------------------------------
test: check-array
	$(PYTHON) -m pytest -q tests

check-array:
	$(PYTHON) spice/array.py | diff -q - spice/array.spice

#------------------------------------------------------------------------------
# Sign-off
#------------------------------------------------------------------------------
signoff: layout
	signoff run $(CONFIG)
	signoff run signoff/hubshunt_layout.toml

#------------------------------------------------------------------------------
# Generated netlists
#------------------------------------------------------------------------------
array:
	$(PYTHON) spice/array.py > spice/array.spice

#------------------------------------------------------------------------------
# Block benches
#------------------------------------------------------------------------------
blocks:
	benches/blocks/run.sh all

$(addprefix block-,$(BLOCKS)): block-%:
	benches/blocks/run.sh $* tt
	benches/blocks/run.sh $* ss_cold_0v9

#------------------------------------------------------------------------------
# Layout and rail bench
#------------------------------------------------------------------------------
LAYOUT_DIR ?= build/layout
MAGICRC     = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-png rails

# Magic exits 0 even when the script fails, so the old GDS goes first and a
# new one must exist afterwards.
layout:
	@mkdir -p $(LAYOUT_DIR)
	@rm -f $(LAYOUT_DIR)/hubshunt.gds
	@HUBSHUNT_LAYOUT_DIR=$(LAYOUT_DIR) magic -dnull -noconsole -rcfile $(MAGICRC) \
		layout/hubshunt.tcl < /dev/null > $(LAYOUT_DIR)/magic.log 2>&1
	@test -s $(LAYOUT_DIR)/hubshunt.gds || { tail -n 3 $(LAYOUT_DIR)/magic.log; exit 1; }

# Layout picture for the documents, committed
layout-png: layout
	klayout -zz -r layout/render.py -rd gds=$(LAYOUT_DIR)/hubshunt.gds -rd png=doc/hubshunt_layout.png

rails: layout
	@$(PYTHON) measure/rails.py $(LAYOUT_DIR)/hubshunt.gds
