# pulse-harbor

PYTHON ?= python3
ECL_CELLS := ph_ecl_latch_static ph_ecl_tail_bias ph_ecl_latch_static_pair ph_ecl_latch_hlo ph_ecl_latch_sink \
	ph_ecl_clock_buffer ph_ecl_output_buffer ph_divider_static ph_divider_hlo
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL := typ_3p30V_27C
SLOW := slow_3p135V_125C
FAST := fast_3p465V_m40C
BENCHES := headroom bias swing sink hold clock edges current wiring

.PHONY: all layout lef extract characterise liberty benches signoff run-signoff study study-sim study-hold \
	study-static study-compare study-pex test clean

all: layout extract benches

# layout and LEF of every cell
layout:
	$(PYTHON) -m layout.build $(ECL_CELLS) --gds build/gds --lef build/lef

# refresh the committed LEF from the build
lef: layout
	cp $(foreach cell,$(ECL_CELLS),build/lef/$(cell).lef) lef/

# netlists with parasitics, as the benches simulate them
extract: layout
	signoff extract signoff/ecl.toml $(ECL_CELLS)

# Liberty of the latches at typical and slow, from the extracted netlists, into build/lib
characterise: extract
	@start=$$(date +%s); $(PYTHON) -m characterize.characterize --out build/lib --jobs 2; \
		status=$$?; echo "step characterise: $$(( $$(date +%s) - start )) s"; exit $$status

# refresh the committed Liberty from the build, and the Verilog models from the typical Liberty
liberty: characterise
	cp build/lib/ph_ecl_*.lib lib/
	$(PYTHON) -m characterize.verilog lib/ph_ecl_typ_3p30V_27C.lib

# Print the own benches at the typical corner, following each bench's log while it runs. This is a
# report, not a gate: signoff sim exits non-zero for rows whose cells are still pending, and make test
# is the gate.
benches: layout
	-@for bench in $(BENCHES); do \
		echo "bench $$bench at $(TYPICAL): started"; rm -rf build/benches/$$bench; \
		$(PYTHON) -m benches.follow build/benches/$$bench -- \
			signoff sim signoff/ecl.toml $$bench --corner $(TYPICAL) --out build/benches/$$bench; \
	done

signoff: layout
	@$(MAKE) --no-print-directory run-signoff

run-signoff:
	@for config in $(CONFIGS); do \
		start=$$(date +%s); \
		signoff run $$config || exit 1; \
		echo "step signoff $$config: $$(( $$(date +%s) - start )) s"; \
	done

# Rate sweeps of both dividers at typical and slow, the HLO divider at codes 12, 6 and 4, the HLO latch's hold
# edge at every corner, and the static divider's klayout-pex comparison at typical. Run it as make -j4 study.
# signoff sim exits non-zero while rows of its benches are pending; rate.py and compare.py check that the runs
# they read were written. Each HLO run below 1 GHz takes minutes, so its grid starts there.
HLO_CODES := 12:1111 6:1000 4:0101
HLO_SWEEPS := $(foreach code,$(HLO_CODES),study-hlo-$(firstword $(subst :, ,$(code))))
HLO_IDEALS := $(foreach code,$(HLO_CODES),study-hlo-ideal-$(firstword $(subst :, ,$(code))))

.PHONY: $(HLO_SWEEPS) study-static-ideal $(HLO_IDEALS)

study: study-compare study-pex

study-sim: layout extract
	-signoff sim signoff/ecl.toml edges --corner $(TYPICAL),$(SLOW) --out build/study/sim

# The hold bench bisects after the stressed write too when PULSE_HARBOR_HOLD_STUDY is 1, which signoff passes on.
# signoff sim records no commit, so the commit at the run's start is written beside it once it ends.
study-hold: layout extract
	@commit=$$($(PYTHON) -c 'from study import rate; print(rate.commit())') || exit 1; \
		PULSE_HARBOR_HOLD_STUDY=1 signoff sim signoff/ecl.toml hold --corner $(TYPICAL),$(SLOW),$(FAST) \
			--out build/study/hold; \
		echo "$$commit" > build/study/hold/commit.txt

study-static: study-sim
	$(PYTHON) -m study.rate --sim build/study/sim --corners $(TYPICAL) $(SLOW) --jobs 2

$(HLO_SWEEPS): study-hlo-%: study-sim
	$(PYTHON) -m study.rate --sim build/study/sim --corners $(TYPICAL) $(SLOW) --jobs 2 --cell ph_divider_hlo \
		--sel $(lastword $(subst :, ,$(filter $*:%,$(HLO_CODES)))) --lowest-ghz 1 --name hlo_code$* \
		--work build/study/hlo_code$* --out build/study/hlo --title "HLO divider rates at code $*"

# Each sweep's highest rate again with the clock buffer's output followers replaced by ideal sines on clk and
# clk_n, bisected up from the sweep's own highest rate at the levels of its reference run.
study-static-ideal: study-static
	$(PYTHON) -m study.rate --ideal-clock --sim build/study/sim --corners $(TYPICAL) $(SLOW) --jobs 2

$(HLO_IDEALS): study-hlo-ideal-%: study-hlo-%
	$(PYTHON) -m study.rate --ideal-clock --sim build/study/sim --corners $(TYPICAL) $(SLOW) --jobs 2 \
		--cell ph_divider_hlo --sel $(lastword $(subst :, ,$(filter $*:%,$(HLO_CODES)))) --name hlo_code$* \
		--work build/study/hlo_code$*

study-compare: study-static $(HLO_SWEEPS) study-static-ideal $(HLO_IDEALS) study-hold
	$(PYTHON) -m study.compare --static build/study/rate/static_rate.json \
		$(foreach code,$(HLO_CODES),--hlo build/study/hlo_code$(firstword $(subst :, ,$(code)))/hlo_code$(firstword $(subst :, ,$(code))).json) \
		--ideal build/study/rate/static_rate_ideal.json \
		$(foreach code,$(HLO_CODES),--ideal build/study/hlo_code$(firstword $(subst :, ,$(code)))/hlo_code$(firstword $(subst :, ,$(code)))_ideal.json) \
		--hold build/study/hold --corners $(TYPICAL) $(SLOW) $(FAST)

study-pex: study-static
	$(PYTHON) -m study.pex ph_divider_static
	$(PYTHON) -m study.rate --sim build/study/sim --corners $(TYPICAL) --jobs 2 --lowest-ghz 8 --no-reference \
		--netlist build/pex/ph_divider_static.spice --name static_rate_pex --out build/study/pex --work build/study/pex \
		--title "Static divider rates, klayout-pex extraction"
	$(PYTHON) -m study.extractions

test: extract characterise
	@start=$$(date +%s); $(PYTHON) -m pytest -q tests; echo "step pytest: $$(( $$(date +%s) - start )) s"
	@$(MAKE) --no-print-directory run-signoff

clean:
	rm -rf build/gds build/lef build/extracted build/signoff build/lib build/characterize
