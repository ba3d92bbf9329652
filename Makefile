BUILD := build
IVERILOG ?= iverilog
RTL := rtl/sundew_cal.sv rtl/sundew_cal_cosim.sv

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl gds extract model logic flow cal test clean crossings crossings-blocks crossings-cal crossings-doc \
	thd-sweep thd-runs datasheet

all: rtl gds extract model

rtl: $(BUILD)/rtl/sundew_cal

# d_cosim loads the compiled design by this name
$(BUILD)/rtl/sundew_cal: $(RTL)
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ -s sundew_cal_cosim $(RTL)

# the Verilog-A model, for any x86-64 machine rather than this one's processor
OPENVAF ?= openvaf
model: $(BUILD)/model/sundew.osdi

$(BUILD)/model/sundew.osdi: model/sundew.va
	mkdir -p $(@D)
	$(OPENVAF) --target_cpu generic -o $@ $<

# layouts, one script a drawn block (layout/); quick, so always redrawn
PYTHON_EXE ?= python3
LAYOUTS := opamp capbank comparator
GDS := $(BUILD)/gds/opamp_core.gds $(BUILD)/gds/opamp_sense.gds
BANKS := capbank2 capbank7 capbank14 capbank_rep
DRAWN := opamp_core opamp_sense $(BANKS) comparator

gds:
	for block in $(LAYOUTS); do $(PYTHON_EXE) layout/$$block.py $(BUILD)/gds || exit 1; done

# Magic's extraction, each finger and unit cell an instance, then parallel devices merged so
# that the whole-circuit runs carry a third of the instances
extract: gds
	signoff extract signoff/opamp.toml opamp_core opamp_sense
	signoff extract signoff/capbank.toml $(BANKS)
	signoff extract signoff/comparator.toml comparator
	for cell in $(DRAWN); do \
		python3 -m sundew.parallel $(BUILD)/extracted/$$cell.spice $(BUILD)/merged/$$cell.spice || exit 1; \
	done

doc/opamp_layout.png: gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $@ $(GDS)

doc/comparator_layout.png: gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $@ $(BUILD)/gds/comparator.gds

doc/capbank_layout.png: gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $@ $(foreach bank,$(BANKS),$(BUILD)/gds/$(bank).gds)

# the logic's self-checking bench and reset test, and the stock OpenROAD flow, as signoff runs them
logic:
	SIGNOFF_DIR=$(BUILD)/logic python3 benches/logic.py

flow:
	SIGNOFF_DIR=$(BUILD)/flow python3 benches/flow.py

# the main job: the whole circuit calibrates itself at the typical corner
cal: rtl
	signoff sim signoff/sundew.toml cal --corner tt

# unit tests, then every sign-off configuration whole
test: rtl gds extract model
	python3 -m pytest -q tests
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# crossings of the specification's ranges, outside CI: a corner and a move of it each
JOBS ?= 4
CROSSINGS_CONFIG := crossings/sundew.toml
CROSSINGS_OUT := $(BUILD)/crossings
CROSSINGS_CASES := ss_1v62_85c ff_1v62_85c ff_1v98_m20c ff_passives_high ss_passives_low tt_1v62 tt_1v98
CROSSINGS_BENCHES := opamp comparator refdiv bias capbank replica code_edges ac noise nearest stab startup track code_step
ss_1v62_85c.corner := slow_cold --at temp=85
ff_1v62_85c.corner := fast_hot --at vdd=1.62
ff_1v98_m20c.corner := fast_hot --at temp=-20
ff_passives_high.corner := fast_passives_high
ss_passives_low.corner := slow_passives_low
tt_1v62.corner := tt --at vdd=1.62
tt_1v98.corner := tt --at vdd=1.98

# one out folder a case and bench; a bench runs its cases one after another, and cal runs
# alone on every job for its mismatch samples
define crossing
$(CROSSINGS_OUT)/$(1)/$(2).done: | $(if $(3),$(CROSSINGS_OUT)/$(3)/$(2).done)
	mkdir -p $(CROSSINGS_OUT)/$(1)
	signoff sim $(CROSSINGS_CONFIG) $(2) --corner $($(1).corner) -j $(4) --out $(CROSSINGS_OUT)/$(1)/$(2) \
		> $(CROSSINGS_OUT)/$(1)/$(2).printed 2>&1; echo $$$$? > $(CROSSINGS_OUT)/$(1)/$(2).status
	mkdir -p $(CROSSINGS_OUT)/$(1)/$(2)
	mv $(CROSSINGS_OUT)/$(1)/$(2).printed $(CROSSINGS_OUT)/$(1)/$(2).status $(CROSSINGS_OUT)/$(1)/$(2)/
	touch $$@
endef
crossing_before = $(word $(words $(wordlist 1,$(1),x $(CROSSINGS_CASES))),x $(CROSSINGS_CASES))
$(foreach bench,$(CROSSINGS_BENCHES) cal,$(foreach index,$(shell seq $(words $(CROSSINGS_CASES))),\
	$(eval $(call crossing,$(word $(index),$(CROSSINGS_CASES)),$(bench),$(filter-out x,$(call crossing_before,$(index))),$(if $(filter cal,$(bench)),$(JOBS),1)))))

crossings-blocks: $(foreach case,$(CROSSINGS_CASES),$(foreach bench,$(CROSSINGS_BENCHES),$(CROSSINGS_OUT)/$(case)/$(bench).done))

crossings-cal: $(foreach case,$(CROSSINGS_CASES),$(CROSSINGS_OUT)/$(case)/cal.done)

crossings-doc:
	python3 -m sundew.crossings $(CROSSINGS_OUT) doc/crossings.md $(CROSSINGS_CASES)

crossings: rtl
	rm -rf $(CROSSINGS_OUT)
	$(MAKE) -j$(JOBS) crossings-blocks
	$(MAKE) crossings-cal
	$(MAKE) crossings-doc

# datasheet plots and generated tables, from the run folders of signoff and of the crossings
SIGNOFF_RUNS ?= $(BUILD)/signoff/sundew
DRAWN_RUNS ?= $(BUILD)/signoff/opamp $(BUILD)/signoff/capbank $(BUILD)/signoff/comparator

datasheet: doc/opamp_layout.png doc/comparator_layout.png doc/capbank_layout.png
	python3 -m sundew.datasheet $(SIGNOFF_RUNS) --drawn $(DRAWN_RUNS) --crossings $(CROSSINGS_OUT) \
		--thd doc/thd_sweep.csv --doc doc

# THD against output swing at tt, outside CI: one thd run a tone level against the
# specification's 0.6 Vpp, collected into doc/thd_sweep.csv
THD_JOBS ?= 2
THD_OUT := $(BUILD)/thd_sweep
THD_LEVELS ?= 0 2 4 6 7 8 9 10 10.5 11 11.5 12 13 14 16 18

$(THD_OUT)/%.done:
	python3 -m sundew.thd_sweep run $* $(THD_OUT)
	touch $@

thd-runs: $(foreach level,$(THD_LEVELS),$(THD_OUT)/$(level).done)

thd-sweep:
	rm -rf $(THD_OUT)
	$(MAKE) -j$(THD_JOBS) thd-runs
	python3 -m sundew.thd_sweep collect $(THD_OUT) doc/thd_sweep.csv $(THD_LEVELS)

clean:
	rm -rf $(BUILD)
