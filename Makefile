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
hbm: layout model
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
signoff: layout model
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

# Magic exits 0 even when the script fails, so the old GDS and LEF go first
# and new ones must exist afterwards.
layout:
	@mkdir -p $(LAYOUT_DIR)
	@rm -f $(LAYOUT_DIR)/hubshunt.gds $(LAYOUT_DIR)/hubshunt.lef
	@HUBSHUNT_LAYOUT_DIR=$(LAYOUT_DIR) magic -dnull -noconsole -rcfile $(MAGICRC) \
		layout/hubshunt.tcl < /dev/null > $(LAYOUT_DIR)/magic.log 2>&1
	@test -s $(LAYOUT_DIR)/hubshunt.gds || { tail -n 3 $(LAYOUT_DIR)/magic.log; exit 1; }
	@HUBSHUNT_LAYOUT_DIR=$(LAYOUT_DIR) magic -dnull -noconsole -rcfile $(MAGICRC) \
		layout/lef.tcl < /dev/null > $(LAYOUT_DIR)/lef.log 2>&1
	@test -s $(LAYOUT_DIR)/hubshunt.lef || { tail -n 3 $(LAYOUT_DIR)/lef.log; exit 1; }

# Layout picture for the documents, committed
layout-png: layout
	klayout -zz -r layout/render.py -rd gds=$(LAYOUT_DIR)/hubshunt.gds -rd png=doc/hubshunt_layout.png

rails: layout
	@$(PYTHON) measure/rails.py $(LAYOUT_DIR)/hubshunt.gds

#------------------------------------------------------------------------------
# Verilog-A model
#------------------------------------------------------------------------------
MODEL_DIR ?= build/model

.PHONY: model

model: $(MODEL_DIR)/hubshunt.osdi

$(MODEL_DIR)/hubshunt.osdi: model/hubshunt.va
	@mkdir -p $(MODEL_DIR)
	openvaf $< -o $@

#------------------------------------------------------------------------------
# Model records, too long for CI
#------------------------------------------------------------------------------
.PHONY: records records-hbm records-wake

records: records-hbm records-wake

records-hbm records-wake: records-%: layout model
	$(PYTHON) measure/records.py $* --out build/records

#------------------------------------------------------------------------------
# Datasheet curves and tables
#------------------------------------------------------------------------------
# tables reads the last sign-off run of the models configuration, so it follows
# the release run named in RUN.
RUN ?= signoff run signoff/hubshunt.toml --release

.PHONY: curves tables

curves: layout model
	$(PYTHON) doc/curves.py --out build/curves

tables:
	$(PYTHON) doc/tables.py --run build/signoff/hubshunt --name "$(RUN)"

#------------------------------------------------------------------------------
# Model cards
#------------------------------------------------------------------------------
# cards reads the same release run as tables.
RUN_DIR   ?= build/signoff/hubshunt
CARDS_DIR ?= model/cards
# CORNERS narrows the cards to some corners, by default all five
CORNERS   ?=

.PHONY: cards

cards:
	$(PYTHON) model/cards.py --run $(RUN_DIR) --name "$(RUN)" --out $(CARDS_DIR) $(if $(CORNERS),--corners $(CORNERS))
