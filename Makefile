VENV := .venv
export PATH := $(abspath $(VENV))/bin:$(PATH)

CONFIG := signoff/lna.toml
CORNERS := tt,ss_hot,ss_hot_rhigh,ss_cold,ff_cold

.PHONY: venv tt test pytest signoff pending corners mismatch crossings strong twotone tone compression op noise-sources clean

venv: $(VENV)/ready

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# MAIN JOB AT THE TYPICAL CORNER
tt: venv
	signoff sim $(CONFIG) sp noise tran tone --corner tt --out build/tt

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

# SWEEPS OUTSIDE CI
corners: venv
	signoff sim $(CONFIG) sp noise tran startup --corner $(CORNERS) --out build/corners

mismatch: venv
	signoff sim $(CONFIG) tran --corner tt --samples 10 --out build/mismatch

crossings: venv
	signoff sim sweeps/crossings.toml sp noise tran startup --corner ff_hot_low,ff_hot_rhigh,ff_cold_rlow --samples 0 --out build/crossings

# Terminal voltages are read by device name, which only the schematic keeps.
strong: venv
	signoff sim sweeps/strong.toml strong --corner tt,ss_cold,ff_cold --schematic -j 2 --out build/strong

twotone: venv
	signoff sim sweeps/twotone.toml twotone --corner $(CORNERS) -j 2 --out build/twotone

tone: venv
	signoff sim $(CONFIG) tone --corner tt --out build/tone

compression: venv
	signoff sim $(CONFIG) compression --corner tt --out build/compression

# The operating-point bench names devices, which only the schematic keeps.
op: venv
	signoff sim $(CONFIG) op --corner tt --schematic --out build/op

noise-sources: venv
	signoff sim $(CONFIG) noise_sources --corner tt --schematic --out build/noise_sources

clean:
	rm -rf build
