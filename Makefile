# ----------------------------------------------------------------------
# Makefile
# Build, benches and sign-off of babyradiometer
# ----------------------------------------------------------------------
CONFIG     := signoff/babyradiometer.toml
BUILD      := build
CORNER     ?= tt
BENCHES    ?= det s11 amp supply startup chan nep wake pd model_ratio logic
JOBS       ?= $(shell nproc)
IVERILOG   := iverilog -g2012 -Wall
PYTHON     ?= python3

RTL        := rtl/sequencer.sv
COSIM_TOP  := benches/cosim/sequencer_cosim.sv
LOGIC_TB   := benches/logic/sequencer_tb.sv
MODEL      := model/radiometer_model.sv

.PHONY: all cosim logic-bench lint unit benches main model model_ratio flow test signoff mismatch30 crossings dband-main plots layout layout-plot results clean

all: benches

# ----------------------------------------------------------------------
# Logic
# ----------------------------------------------------------------------
cosim: $(BUILD)/cosim/sequencer.vvp

$(BUILD)/cosim/sequencer.vvp: $(RTL) $(COSIM_TOP)
	@mkdir -p $(@D)
	$(IVERILOG) -o $@ $(RTL) $(COSIM_TOP)

$(BUILD)/logic/sequencer_tb: $(RTL) $(MODEL) $(LOGIC_TB)
	@mkdir -p $(@D)
	$(IVERILOG) -o $@ $(RTL) $(MODEL) $(LOGIC_TB)

# The bench prints failures and reset_unknowns, and exits non-zero only when it cannot run.
logic-bench: $(BUILD)/logic/sequencer_tb
	@vvp -n $< | tee $(BUILD)/logic/run.log
	@grep -q '^failures = ' $(BUILD)/logic/run.log && grep -q '^reset_unknowns = ' $(BUILD)/logic/run.log

lint:
	verilator --lint-only -Wall $(RTL)
	yosys -q -p 'read_slang $(RTL); synth -top sequencer; check -assert'

# ----------------------------------------------------------------------
# Benches and sign-off
# ----------------------------------------------------------------------
unit:
	$(PYTHON) -m pytest -q tests

# The quick benches run side by side at one corner, without mismatch samples,
# and print one table. main, model and flow have targets of their own.
benches: cosim layout
	signoff sim $(CONFIG) $(BENCHES) --corner $(CORNER) --samples 0 -j $(JOBS) --out $(BUILD)/benches
	@echo; echo "Results at $(CORNER):"; cat $(BUILD)/benches/spec/table.md

main model model_ratio: cosim layout
	signoff sim $(CONFIG) $@ --corner $(CORNER) --out $(BUILD)/$@
	@echo; cat $(BUILD)/$@/spec/table.md

flow:
	signoff sim $(CONFIG) flow --out $(BUILD)/flow-bench
	@echo; cat $(BUILD)/flow-bench/spec/table.md

# Two lines of configurations run side by side, each on half the cores, so
# that the shares never add to more than the cores. The drawn cores' short
# runs go ahead of the D-band channel, which ends well before the W-band's.
# Sharing the cores by count keeps a bench's time limit from being spent
# waiting for a core.
DBAND         := signoff/dband.toml
HALF_JOBS     := $(shell echo $$(( $(JOBS) / 2 > 1 ? $(JOBS) / 2 : 1 )))
CONFIG_LINES  := signoff/radiometer_core.toml:1+signoff/dband_core.toml:1+$(DBAND):$(HALF_JOBS) $(CONFIG):$(HALF_JOBS)
CONFIG_JOBS   := $(subst +, ,$(CONFIG_LINES))
SIGNOFF_LOGS  := $(BUILD)/signoff-logs

signoff: cosim layout
	@mkdir -p $(SIGNOFF_LOGS)
	@for line in $(CONFIG_LINES); do \
		( for entry in $$(echo $$line | tr + ' '); do \
			config=$${entry%:*}; jobs=$${entry##*:}; name=$$(basename $$config .toml); \
			/usr/bin/time -f "$$name: wall %e s, CPU %U s user and %S s system, on $$jobs cores" \
				-o $(SIGNOFF_LOGS)/$$name.time signoff run $$config -j $$jobs \
				> $(SIGNOFF_LOGS)/$$name.log 2>&1; echo $$? > $(SIGNOFF_LOGS)/$$name.status; \
		done ) & \
	done; wait
	@status=0; for entry in $(CONFIG_JOBS); do \
		name=$$(basename $${entry%:*} .toml); \
		echo; echo "==== signoff run of $$name"; cat $(SIGNOFF_LOGS)/$$name.log; \
		test -s $(SIGNOFF_LOGS)/$$name.time || { echo "$$name: no time was recorded"; status=1; }; \
		test "$$(cat $(SIGNOFF_LOGS)/$$name.status 2>/dev/null)" = 0 || status=1; \
	done; \
	echo; echo "Time of each configuration:"; for entry in $(CONFIG_JOBS); do \
		name=$$(basename $${entry%:*} .toml); tail -n 1 $(SIGNOFF_LOGS)/$$name.time; \
	done; exit $$status

# Every configuration in signoff/ is run, side by side, and any failure fails
# the target after the open items are printed.
test: unit lint cosim layout
	@status=0; $(MAKE) -s signoff || status=1; \
	echo; echo "Open items (signoff/pending):"; \
	if [ -s signoff/pending ]; then cat signoff/pending; else echo "none"; fi; exit $$status

# ----------------------------------------------------------------------
# Longer sweeps, recorded in runs/
# ----------------------------------------------------------------------
mismatch30: cosim layout
	@mkdir -p runs
	@echo "Written by make mismatch30 on $$(date +%F): 30 fixed-seed samples of chan at tt." > runs/chan_mismatch30.log
	signoff sim $(CONFIG) chan --corner tt --samples 30 -j 4 --out $(BUILD)/mismatch30 | tee -a runs/chan_mismatch30.log

crossings: cosim layout
	@mkdir -p runs
	$(PYTHON) tools/crossings.py | tee runs/crossings.log

# Sequenced D-band channel under a 140 GHz burst at typical. The log is
# recorded whether the run passes or fails.
dband-main: cosim layout
	@mkdir -p runs
	@status=0; start=$$(date +%s); \
	signoff sim $(DBAND) main --corner tt --out $(BUILD)/dband-main > $(BUILD)/dband-main.log 2>&1 || status=$$?; \
	{ echo "Written by make dband-main on $$(date +%F): the sequenced D-band channel under a 25 ns burst of 140 GHz at -40 dBm, at tt."; \
	  echo "Exit status $$status after $$(( $$(date +%s) - start )) s of wall time on one core."; \
	  echo; cat $(BUILD)/dband-main.log; } > runs/dband_main.log; \
	cat runs/dband_main.log; exit $$status

# Results tables of the README and datasheet, from the last whole sign-off run
WAKE_FIGURES  := t_ready_us,out_at_ready_pct,out_at_ready_band_pct,t_wake_us,t_settle_us,out_settled_mv,vref_excursion_mv
MODEL_FIGURES := model_resp_mvw,chan_resp_mvw,err_signed_db,netd_k,netd_equation_k,scene_estimate_k,bandwidth_ghz,current_resp_a_w,load_kohm,gain,noise_nv,wake_tau_us,precharge_offset_mv,release_offset_mv,trim_step_mv,trim_step_out_mv,i_active_ua,i_pd_na
SUPPLY_FIGURES := psr_1khz_db,psr_10khz_db,psr_100khz_db,psr_1mhz_db,psr_worst_db
results:
	@test -n "$(LABEL)" || { echo "make results needs LABEL, the run that the tables name"; exit 1; }
	$(PYTHON) tools/results_tables.py --label "$(LABEL)" \
		--run signoff/radiometer_core.toml=$(BUILD)/signoff/radiometer_core \
		--run $(CONFIG)=$(BUILD)/signoff/babyradiometer \
		--run signoff/dband_core.toml=$(BUILD)/signoff/dband_core \
		--run $(DBAND)=$(BUILD)/signoff/dband \
		--figures "$(CONFIG)=wake:$(WAKE_FIGURES)" \
		--figures "$(CONFIG)=model:$(MODEL_FIGURES)" \
		--figures "$(CONFIG)=supply:$(SUPPLY_FIGURES)" \
		--figures "$(DBAND)=wake:$(WAKE_FIGURES)" \
		--figures "$(DBAND)=model:$(MODEL_FIGURES)" \
		--source "model=model" --source "logic=model" --source "flow=routed layout of the stock flow" \
		--time $(SIGNOFF_LOGS)/radiometer_core.time --time $(SIGNOFF_LOGS)/babyradiometer.time \
		--time $(SIGNOFF_LOGS)/dband_core.time --time $(SIGNOFF_LOGS)/dband.time

# Datasheet plots from the last whole sign-off run; needs matplotlib
plots:
	@test -n "$(LABEL)" || { echo "make plots needs LABEL, the run that the plots name"; exit 1; }
	$(PYTHON) tools/plot_datasheet.py --run $(BUILD)/signoff/babyradiometer --dband-run $(BUILD)/signoff/dband \
		--label "$(LABEL)"

# ----------------------------------------------------------------------
# Layout of the cores
# ----------------------------------------------------------------------
LAYOUT_CELLS := radiometer_core dband_core
MAGIC        := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# Magic exits 0 after a script error, so the size line it prints last is
# the sign of a complete GDS and LEF.
layout:
	@mkdir -p $(BUILD)/gds
	@for cell in $(LAYOUT_CELLS); do \
		log=$(BUILD)/gds/$$cell.magic.log; \
		echo "$(MAGIC) layout/$$cell.tcl < /dev/null > $$log 2>&1"; \
		$(MAGIC) layout/$$cell.tcl < /dev/null > $$log 2>&1; \
		grep "^$$cell: " $$log || { tail -20 $$log; exit 1; }; \
		$(or $(PYTHON_EXE),python3) tools/resistor_layers.py $(BUILD)/gds/$$cell.gds || exit 1; \
	done

# Datasheet pictures, doc/CELL_layout.png
layout-plot: layout
	@for cell in $(LAYOUT_CELLS); do \
		KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -rd cell=$$cell \
			-r tools/plot_layout.py || exit 1; \
	done

clean:
	rm -rf $(BUILD)
