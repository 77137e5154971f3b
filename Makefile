# Horvek: `make` builds the model harness and runs the closed loop at tt, `make test` is what CI runs.

PYTHON ?= python3
CONFIG := signoff/horvek.toml

.PHONY: all build loop test pytest signoff pending plots delayline line-gain bias divider sense pump pfd tuning harmonic model agreement noise mismatch mismatch-range static-check rtl flow plots-flow loop-logic behavioural clean crossings wire2

all: build loop

# the C++ model and its harness with the Verilated logic, from source
build:
	$(MAKE) -C model

loop:
	signoff sim $(CONFIG) loop --corner tt

# The transistor loop with the RTL in it through d_cosim, outside CI for its CPU time
loop-logic:
	signoff sim $(CONFIG) loop_logic --corner $(or $(CORNER),tt)

test: build pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# The whole sign-off run; its last line is the verdict. The pending list is printed either way.
signoff:
	@status=0; signoff run $(CONFIG) || status=$$?; \
	echo "== signoff/pending: rows, cells and faults not met or not built"; cat signoff/pending; \
	exit $$status

pending:
	@cat signoff/pending

delayline bias divider sense pump pfd tuning harmonic mismatch:
	signoff sim $(CONFIG) $@ --corner $(or $(CORNER),tt)

# the delay-line bench with its delay gains, outside CI because no row reads them
line-gain:
	signoff sim $(CONFIG) line_gain --corner $(or $(CORNER),tt)

# The line's ends over the mismatch seeds. signoff judges no row in this mode and exits 1, so the
# bench's own count of missed seeds decides.
mismatch-range:
	HORVEK_MISMATCH_RANGE=1 signoff sim $(CONFIG) mismatch --corner $(or $(CORNER),tt); \
	grep -q '^range_rows_missed = 0$$' build/signoff/horvek.sim.mismatch/spec/mismatch/$(or $(CORNER),tt)/command.log

# One closed loop with a mismatch seed's threshold shifts on every device of the macro, in the
# seed's band (SEED and BAND from the mismatch bench's log), to check the static error that the
# bench composes. The loop bench runs without its ripple part here, so signoff judges its rows
# as not measured and exits 1; the run's own signed_error_ps is the result. The corners' own wire
# load is named so that signoff runs this one case and not the doubled-wire row's as well.
static-check:
	@test -n "$(SEED)" -a -n "$(BAND)" || { echo "static-check needs SEED=n and BAND=b"; exit 2; }
	HORVEK_LOOP_SEED=$(SEED) HORVEK_LOOP_BAND=$(BAND) signoff sim $(CONFIG) loop --corner $(or $(CORNER),tt) \
		--at cwire=0.15e-15; \
	grep -E '^(band|settle_cycles|signed_error_ps|wander_pp_ps|vctrl_at_lock_frac|locked|cpu_s) = ' \
		build/signoff/horvek.sim.loop/spec/loop/$(or $(CORNER),tt)_cwire_*/command.log

model agreement noise: build
	signoff sim $(CONFIG) $@ --corner $(or $(CORNER),tt)

rtl:
	signoff sim $(CONFIG) rtl

flow:
	signoff sim $(CONFIG) flow

# the routed logic's picture, from the flow's own image step
plots-flow:
	bash flow/run.sh build/flow && cp build/flow/logic_routed.png plots/logic_routed.png

behavioural:
	cd $$(mktemp -d) && ngspice -b $(CURDIR)/benches/behavioural/loop_behavioural.sp
	cd $$(mktemp -d) && ngspice -b $(CURDIR)/benches/behavioural/loop_behavioural_unarmed.sp

# Crossings and doubled-wire reruns, each run in its own copy of the tree; JOBS runs at once
crossings wire2:
	$(PYTHON) -m horvek.sweeps $@ --jobs $(or $(JOBS),4)

plots:
	$(PYTHON) -m horvek.plots

clean:
	rm -rf build spec
