VENV := .venv
export PATH := $(abspath $(VENV))/bin:$(PATH)

CONFIG := signoff/lna.toml
CORE_CONFIG := signoff/lna_core.toml
CORNERS := tt,ss_hot,ss_hot_rhigh,ss_cold,ff_cold

.PHONY: venv gds layout-png rules tt test pytest signoff pending corners corners-schematic mismatch crossings strong wake-tone twotone twotone-b40 strong-b40 tone model agreement compression op noise-sources datasheet datasheet-model clean

venv: $(VENV)/ready

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# DRAWN CORE
# The GDS is built from the script and never committed.
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout

gds: build/gds/lna_core.gds

# Without the kit KLayout finds no PCell library and fails with a message that names neither.
KIT_CHECK = @test -d "$(PDK_ROOT)/ihp-sg13g2" || { echo "PDK_ROOT is not set to a folder holding ihp-sg13g2 (PDK_ROOT='$(PDK_ROOT)')" >&2; exit 1; }

# A failed build leaves no GDS behind, so nothing downstream reads an old one.
# The kit's PCell library writes its preprocessed via code to one fixed name in the temporary folder,
# so builds that run at once (the planted faults) get a folder each.
build/gds/lna_core.gds: layout/lna_core.py $(wildcard ip/*.spice)
	$(KIT_CHECK)
	mkdir -p build/gds
	rm -f $@
	scratch=$$(mktemp -d) && TMPDIR=$$scratch $(KLAYOUT) -zz -r layout/lna_core.py -rd gds=$@; status=$$?; rm -rf $$scratch; exit $$status

layout-png: build/gds/lna_core.gds
	$(KIT_CHECK)
	$(KLAYOUT) -zz -r layout/lna_core_png.py -rd gds=$< -rd png=layout/lna_core.png

# MAIN JOB AT THE TYPICAL CORNER
tt: venv gds
	signoff sim $(CONFIG) sp noise tran tone --corner tt --out build/tt

# TESTS AND SIGN-OFF
test: pytest rules
	signoff run $(CONFIG); whole=$$?; \
	signoff run $(CORE_CONFIG); core=$$?; \
	$(MAKE) --no-print-directory pending; \
	[ $$whole -eq 0 ] && [ $$core -eq 0 ]

pytest: venv
	python3 -m pytest -q tests

signoff: venv gds
	signoff run $(CONFIG)
	signoff run $(CORE_CONFIG)

# The kit's latch-up tie distance and wide-metal spacing, measured by an own script, and the kit's antenna deck
rules: venv gds
	python3 -m measure.rules build/gds/lna_core.gds --cell lna_core; rules=$$?; \
	python3 -m measure.antenna build/gds/lna_core.gds --cell lna_core --run-dir build/antenna; antenna=$$?; \
	[ $$rules -eq 0 ] && [ $$antenna -eq 0 ]

pending:
	@echo "OPEN ITEMS (signoff/pending)"
	@cat signoff/pending

# SWEEPS OUTSIDE CI
corners: venv gds
	signoff sim $(CONFIG) sp noise tran startup --corner $(CORNERS) --out build/corners

corners-schematic: venv
	signoff sim $(CONFIG) sp noise tran startup --corner $(CORNERS) --schematic --out build/corners-schematic

mismatch: venv gds
	signoff sim $(CONFIG) tran --corner tt --samples 10 --out build/mismatch

crossings: venv gds
	signoff sim sweeps/crossings.toml sp noise tran startup --corner ff_hot_low,ff_hot_rhigh,ff_cold_rlow --samples 0 --out build/crossings

strong: venv gds
	signoff sim sweeps/strong.toml strong --corner tt,ss_cold,ff_cold -j 3 --out build/strong

wake-tone: venv gds
	signoff sim sweeps/wake_tone.toml wake_tone --corner tt --out build/wake-tone

twotone: venv gds
	signoff sim sweeps/twotone.toml twotone --corner $(CORNERS) -j 5 --out build/twotone

# BAND 40
# The band and the tones reach the decks as parameters, and each configuration's post names the same tones.
BAND40 := --at band_hi=1

twotone-b40: venv gds
	signoff sim sweeps/twotone_b40.toml twotone_b40 --corner tt,ss_hot_rhigh $(BAND40) --at f_low=2.35e9 --at f_high=2.4e9 -j 2 --out build/twotone-b40

strong-b40: venv gds
	signoff sim sweeps/strong_b40.toml strong_b40 --corner ff_cold $(BAND40) --at f_tone=2.35e9 --out build/strong-b40

tone: venv gds
	signoff sim $(CONFIG) tone --corner tt --out build/tone

# The model bench at the five corners, then its intercepts against the transistor two-tone runs of make twotone
model: venv gds
	signoff sim $(CONFIG) model --corner $(CORNERS) --out build/model

# MODEL_RUNS may name the model runs of a full sign-off run instead (build/signoff/lna/spec/model).
MODEL_RUNS := build/model/spec/model

agreement: venv
	python3 -m measure.agreement --model $(MODEL_RUNS) --transistor build/twotone/spec/twotone --out build/agreement

compression: venv gds
	signoff sim $(CONFIG) compression --corner tt --out build/compression

# The operating-point bench names devices, which only the schematic keeps.
op: venv
	signoff sim $(CONFIG) op --corner tt --schematic --out build/op

noise-sources: venv
	signoff sim $(CONFIG) noise_sources --corner tt --schematic --out build/noise_sources

# DATASHEET
# Reads the last signoff run, the runs of make compression and make twotone, and the model agreement.
datasheet: venv
	python3 doc/datasheet/build.py

# Only the model's parameter blocks, from the model runs that MODEL_RUNS names
datasheet-model: venv
	python3 doc/datasheet/build.py --model-only $(MODEL_RUNS)

clean:
	rm -rf build

# PACKAGE, OUTSIDE CI
# On the extracted core
.PHONY: ground-inductance supply-step

ground-inductance: venv
	signoff sim $(CONFIG) package --corner ff_cold --samples 0 -j 2 --at lground=0.5n,0.75n,1n,1.25n,1.5n,2n,3n --out build/ground-inductance

supply-step: venv
	signoff sim sweeps/package.toml supply_step --corner tt,ff_cold --samples 0 -j 2 --out build/supply-step
