# Dual-gain LNA on SG13G2
VENV := .venv
export PATH := $(abspath $(VENV))/bin:$(PATH)

CONFIG := signoff/lna.toml
BENCHES := sp noise tran tone

.PHONY: venv tt test pytest signoff pending clean

venv: $(VENV)/ready

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# MAIN JOB AT THE TYPICAL CORNER
tt: venv
	signoff sim $(CONFIG) $(BENCHES) --corner tt

# TESTS AND SIGN-OFF
test: pytest
	signoff run $(CONFIG); status=$$?; $(MAKE) --no-print-directory pending; exit $$status

pytest: venv
	python3 -m pytest -q tests

signoff: venv
	signoff run $(CONFIG)

pending:
	@echo "OPEN ITEMS (signoff/pending)"
	@cat signoff/pending

clean:
	rm -rf build
