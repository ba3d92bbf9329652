BUILD := build
IVERILOG ?= iverilog
RTL := rtl/sundew_cal.sv rtl/sundew_cal_cosim.sv

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl gds smoke cal test clean

all: rtl gds

rtl: $(BUILD)/rtl/sundew_cal

# d_cosim loads the compiled design by this name
$(BUILD)/rtl/sundew_cal: $(RTL)
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ -s sundew_cal_cosim $(RTL)

# op-amp layout, drawn by script; quick, so always redrawn
PYTHON_EXE ?= python3
GDS := $(BUILD)/gds/opamp_core.gds $(BUILD)/gds/opamp_sense.gds

gds:
	$(PYTHON_EXE) sundew/opamp_layout.py $(BUILD)/gds

doc/opamp_layout.png: gds sundew/layout_plot.py
	$(PYTHON_EXE) sundew/layout_plot.py $@ $(GDS)

smoke: $(BUILD)/rtl/smoke_cal.vvp
	vvp -n $< | tee $(BUILD)/rtl/smoke.log
	grep -q "smoke: pass" $(BUILD)/rtl/smoke.log

$(BUILD)/rtl/smoke_cal.vvp: rtl/sundew_cal.sv tests/rtl/smoke_cal.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $^

# the main job: the whole circuit calibrates itself at the typical corner
cal: rtl
	signoff sim signoff/sundew.toml cal --corner tt

# unit tests, then every sign-off configuration whole
test: rtl gds smoke
	python3 -m pytest -q tests
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf $(BUILD)
