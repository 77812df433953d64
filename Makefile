CORNER ?= tt
GAIN ?= 7
SAMPLES ?= 30
CONFIG := signoff/molpad.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
CROSSINGS := ff_hot_low,ff_hot_high,ss_bcs,ff_wcs
STRESS_SWEEP := signoff sim benches/crossings.toml stress --corner ff,ff_hot_high -j 2 --out build/stress/sweep
STRESS_START := signoff sim benches/crossings.toml stress --corner tt,ss,ss_hot,ff_hot_low,ss_bcs,ff_wcs --at sweep=0 -j 2 --out build/stress/start

.PHONY: sim compress mc crossings stress test pytest signoff pending twotone layout lvs pex gmsweep model datasheet

# S-parameters and gain at one code, then power at 3 dBm out
sim:
	signoff sim $(CONFIG) sparams --corner $(CORNER) --at code=$(GAIN)
	signoff sim $(CONFIG) compress --corner $(CORNER) --at code=$(GAIN)

compress:
	signoff sim $(CONFIG) compress --corner $(CORNER)

mc:
	signoff sim $(CONFIG) steps --corner tt --samples $(SAMPLES)

# Shortest benches at the crossings of the ranges, outside CI
crossings:
	@status=0; \
	for bench in sparams compress powerup; do \
	  echo "signoff sim benches/crossings.toml $$bench --corner $(CROSSINGS) -j 2 --out build/crossings/$$bench"; \
	  signoff sim benches/crossings.toml $$bench --corner $(CROSSINGS) -j 2 --out build/crossings/$$bench || status=1; \
	done; \
	exit $$status

stress:
	rm -rf build/stress
	$(STRESS_SWEEP)
	$(STRESS_START)
	$(PYTHON) -m molpad.stress_report build/stress/sweep build/stress/start --output results/stress.md \
	  --command "$(STRESS_SWEEP)" --command "$(STRESS_START)"

test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
	  start=$$(date +%s); \
	  signoff run $$config || exit 1; \
	  echo "$$config took $$(( $$(date +%s) - start )) s"; \
	done

pending:
	@echo "signoff/pending, what is not met yet:"
	@cat signoff/pending

twotone layout lvs pex gmsweep model datasheet:
	@echo "make $@: not built yet, see signoff/pending"; exit 1
