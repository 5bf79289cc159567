# initap: make lane (the typical lane with its plots), make test (tests, then the sign-off)
PYTHON ?= python3
CORNER ?= tt
# block runs side by side in make lane and make model-inputs (the sign-off's 8-core machine takes five)
JOBS ?= 5

.PHONY: all deps lane model-inputs trim flow wire2x crossed test pytest signoff pending tables channel clean

all: lane

# the python packages the benches and tests import
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

lane: deps
	$(PYTHON) bench/lane.py --corner $(CORNER) --jobs $(JOBS)

# the model's inputs at each corner from the block runs, for the logic bench (tests/cases)
model-inputs: deps
	for corner in tt ss ff; do \
	  $(PYTHON) bench/lane.py --bench model --corner $$corner --jobs $(JOBS) --params-out tests/cases/model_$$corner.json || exit 1; \
	done

# the seeded trim bench at the pad alone at CORNER (seeds 21 and 22); the sign-off runs it at tt, ss and ff
trim: deps
	$(PYTHON) bench/trim.py --corner $(CORNER)

# the byte's logic through the kit's stock OpenROAD flow to the routed result and its timing at the
# slow and fast corners; about two hours on three threads, so it runs outside the sign-off
flow: deps
	$(PYTHON) bench/flow.py --dir build/flow --minutes 170

# every block bench and the lane at tt with every estimated wire load doubled (doc: Corners and wire load)
BLOCK_BENCHES = tx dvtc dvtc_supply tap transfer loop pd
wire2x: deps
	signoff sim signoff/initap.toml $(BLOCK_BENCHES) model lane --corner tt --at cwire=3e-16 --out build/wire2x

# each block bench once at the crossings that the ranges allow and the locked corners do not cover,
# and the clock bench with the same settings; signoff sim refuses --at cspread for the select deck,
# whose own text does not use it, so that deck runs at the crossings of the devices alone
CROSSED_BENCHES = $(BLOCK_BENCHES) trim
SLOW_COLD = --corner ss --at temp=0
FAST_HOT_LOW = --corner ff --at temp=105 --at vdd=0.665
SS_PASSIVES_LOW = --corner ss --at rspread=0.85 --at cspread=0.85
FF_PASSIVES_HIGH = --corner ff --at rspread=1.15 --at cspread=1.15
crossed: deps
	signoff sim signoff/initap.toml $(CROSSED_BENCHES) select -j 1 $(SLOW_COLD) --out build/crossed/slow_cold
	signoff sim signoff/initap.toml $(CROSSED_BENCHES) select -j 1 $(FAST_HOT_LOW) --out build/crossed/fast_hot_low
	signoff sim signoff/initap.toml $(CROSSED_BENCHES) -j 1 $(SS_PASSIVES_LOW) --out build/crossed/ss_passives_low
	signoff sim signoff/initap.toml $(CROSSED_BENCHES) -j 1 $(FF_PASSIVES_HIGH) --out build/crossed/ff_passives_high
	$(PYTHON) bench/rxclock.py $(SLOW_COLD) --dir build/crossed/slow_cold/rxclock
	$(PYTHON) bench/rxclock.py $(FAST_HOT_LOW) --dir build/crossed/fast_hot_low/rxclock
	$(PYTHON) bench/rxclock.py $(SS_PASSIVES_LOW) --dir build/crossed/ss_passives_low/rxclock
	$(PYTHON) bench/rxclock.py $(FF_PASSIVES_HIGH) --dir build/crossed/ff_passives_high/rxclock

# the sign-off's verdict decides; the pending list is printed either way
test: pytest
	@status=0; signoff run signoff/initap.toml || status=$$?; \
	echo "signoff/pending: what is not met or not built yet"; cat signoff/pending; exit $$status

pytest: deps
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/initap.toml

pending:
	@echo "signoff/pending: what is not met or not built yet"
	@cat signoff/pending

tables:
	$(PYTHON) -m initap.sizing --out tables

channel:
	$(PYTHON) -m initap.channel

clean:
	rm -rf build runs
