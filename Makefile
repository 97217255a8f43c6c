CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

# Runs that fill every core cost more CPU time each, so the sign-off takes half
# of them (see the note on CPU time).
JOBS ?= $(shell n=$$(nproc); echo $$(( n > 2 ? n / 2 : n )))

.PHONY: all netlists sweep step-hold duty-mismatch datasheet-runs plots test tcltest signoff clean

all: sweep

# GENERATED NETLISTS
netlists: circuits/distip_dac.spice circuits/distip_decoder.spice benches/dac_steering.spice benches/static_steering.spice benches/static_steering_32.spice

circuits/distip_dac.spice: circuits/gen_dac.tcl
	tclsh $<

circuits/distip_decoder.spice: circuits/gen_decoder.tcl
	tclsh $<

benches/dac_steering.spice benches/static_steering.spice benches/static_steering_32.spice: benches/gen_steering.tcl
	tclsh $<

# MAIN JOB
sweep: netlists
	signoff sim signoff/distip.toml sweep_1g2 --corner tt
	@grep -E '^(phase_deg|step_deg|max_step_deg|mean_step_deg|model_error_deg)' \
	  build/signoff/distip.sim.sweep_1g2/spec/sweep_1g2/tt/command.log

# CODE STEPS
# Out of reach and not in CI; the figures go into the note on the residue of a large code step.
step-hold: netlists layout
	@status=0; for bench in step_hold step_hold_down; do \
	  for corner in tt ss ff; do \
	    signoff sim signoff/distip.toml $$bench --corner $$corner || status=1; \
	  done; \
	done; exit $$status

# DUTY WITH MISMATCH
# Unmet for a known cause and not in CI; the figures go into the note on the duty cycle with mismatch.
duty-mismatch: netlists layout
	signoff sim signoff/distip.toml duty_core_2g0 --corner ss --samples 6 -j $(JOBS)

# DATASHEET
# Supply at the four bands, outside CI. The plots read these runs and the
# spec folders that a whole `make signoff` leaves.
datasheet-runs: netlists layout
	rm -rf build/datasheet/supply
	mkdir -p build/datasheet/supply
	# signoff sim exits non-zero where the supply row, stated at 1.2 GHz, misses at
	# another band; the plot script fails on a run without its figure.
	for band in 0 1 2 3; do \
	  signoff sim signoff/distip.toml supply --corner tt --at band=$$band; \
	  cp -r build/signoff/distip.sim.supply/spec/supply/tt_band_$$band.0 build/datasheet/supply/band$$band || exit 1; \
	done

# make plots RUN='CI run of commit abc1234' names the run on every plot.
plots:
	test -n "$(RUN)" || { echo "name the run: make plots RUN='...'"; exit 1; }
	command -v gnuplot >/dev/null || { apt-get update && DEBIAN_FRONTEND=noninteractive apt-get install -y gnuplot-nox; }
	tclsh doc/plots.tcl build/signoff/distip/spec build/signoff/distip_dac/spec build/datasheet/supply "$(RUN)"

# TESTS AND SIGN-OFF
test: tcltest signoff

tcltest: netlists
	tclsh tests/all.tcl

signoff: netlists layout
	@status=0; for config in $(CONFIGS); do \
	  signoff run -j $(JOBS) $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build

# LAYOUT
.PHONY: layout layout-picture

# Magic stays at its prompt after a script error, so stdin is closed and the GDS checked.
# Its log goes to build/layout/magic.log and is shown when the GDS is missing.
layout:
	mkdir -p build/layout
	rm -f build/layout/distip_dac.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
	  layout/distip_dac.tcl < /dev/null > build/layout/magic.log 2>&1 || true
	test -s build/layout/distip_dac.gds || { tail -40 build/layout/magic.log; exit 1; }

layout-picture: layout
	$(PYTHON_EXE) layout/picture.py
