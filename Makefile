# initap: make lane (the typical lane with its plots), make test (tests, then the sign-off)
PYTHON ?= python3
CORNER ?= tt

.PHONY: all deps lane model-inputs test pytest signoff pending tables channel clean

all: lane

# the python packages the benches and tests import
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

lane: deps
	$(PYTHON) bench/lane.py --corner $(CORNER)

# the model's inputs at each corner from the block runs, for the logic bench (tests/cases)
model-inputs: deps
	for corner in tt ss ff; do \
	  $(PYTHON) bench/lane.py --bench model --corner $$corner --params-out tests/cases/model_$$corner.json || exit 1; \
	done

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
