# pulse-harbor

PYTHON ?= python3
ECL_CELLS := ph_ecl_latch_static ph_ecl_tail_bias ph_ecl_latch_static_pair ph_ecl_latch_hlo ph_ecl_latch_sink \
	ph_ecl_clock_buffer ph_ecl_output_buffer ph_divider_static
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL := typ_3p30V_27C
BENCHES := headroom bias swing sink hold

.PHONY: all layout lef extract characterise liberty benches signoff run-signoff study test clean

all: layout extract benches

# layout and LEF of every cell
layout:
	$(PYTHON) layout/build.py $(ECL_CELLS) --gds build/gds --lef build/lef

# refresh the committed LEF from the build
lef: layout
	cp $(foreach cell,$(ECL_CELLS),build/lef/$(cell).lef) lef/

# netlists with parasitics, as the benches simulate them
extract: layout
	signoff extract signoff/ecl.toml $(ECL_CELLS)

# Liberty of the latches at typical and slow, from the extracted netlists, into build/lib
characterise: extract
	@start=$$(date +%s); $(PYTHON) characterize/characterize.py --out build/lib --jobs 2; \
		status=$$?; echo "step characterise: $$(( $$(date +%s) - start )) s"; exit $$status

# refresh the committed Liberty from the build, and the Verilog models from the typical Liberty
liberty: characterise
	cp build/lib/ph_ecl_*.lib lib/
	$(PYTHON) characterize/verilog.py lib/ph_ecl_typ_3p30V_27C.lib

# Print the own benches at the typical corner. This is a report, not a gate: signoff sim
# exits non-zero for rows whose cells are still pending, and make test is the gate.
benches: layout
	-@for bench in $(BENCHES); do \
		echo "bench $$bench at $(TYPICAL)"; \
		signoff sim signoff/ecl.toml $$bench --corner $(TYPICAL); \
	done

signoff: layout
	@$(MAKE) --no-print-directory run-signoff

run-signoff:
	@for config in $(CONFIGS); do \
		start=$$(date +%s); \
		signoff run $$config || exit 1; \
		echo "step signoff $$config: $$(( $$(date +%s) - start )) s"; \
	done

study:
	@echo "study: rate, hold and upset drivers are not built yet (signoff/pending, design:study:*)" >&2
	@exit 1

test: extract characterise
	@start=$$(date +%s); $(PYTHON) -m pytest -q tests; echo "step pytest: $$(( $$(date +%s) - start )) s"
	@$(MAKE) --no-print-directory run-signoff

clean:
	rm -rf build/gds build/lef build/extracted build/signoff build/lib build/characterize
