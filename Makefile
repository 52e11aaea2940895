# HAKRA

CONFIG := signoff/hakra.toml
PYTHON ?= python3

.PHONY: step test signoff pytest rules corners crossings clean gds layout_png model-sweep plots por-trip results cm-spread

# step at typical, with its plot
step:
	signoff sim $(CONFIG) step --corner tt; status=$$?; \
	$(PYTHON) tools/plot_step.py build/signoff/hakra.sim.step/spec/step/tt/step_wave.txt doc/step_tt.png && exit $$status

# what CI runs
test: pytest gds rules signoff

pytest:
	$(PYTHON) -m pytest -v tests

# the project's own measure of LU.b and the wide-metal spacings on the drawn core
rules: build/gds/hakra_core.gds
	$(PYTHON) layout/check_rules.py build/gds/hakra_core.gds

signoff: build/gds/hakra_core.gds
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	signoff run signoff/hakra_core.toml
	signoff run $(CONFIG)

# one bench at every corner, for example: make corners BENCH=openloop
corners:
	for corner in tt ss_cold ss_hot ff_cold ff_hot; do signoff sim $(CONFIG) $(BENCH) --corner $$corner; done

# each block's shortest bench at the crossings of the ranges, outside CI, on the schematic; writes doc/crossings.md
crossings:
	$(PYTHON) tools/crossings.py --jobs 4

# output common mode over 100 mismatch samples at fast and cold, outside CI; writes doc/cm_spread.md
CM_SPREAD := signoff sim $(CONFIG) mismatch --corner ff_cold --samples 100 -j 8 --out build/cm_spread
cm-spread: build/gds/hakra_core.gds
	-$(CM_SPREAD)
	$(PYTHON) tools/cm_spread.py build/cm_spread/spec/mismatch --corner ff_cold --samples 100 \
	  --command "$(CM_SPREAD)" --out doc/cm_spread.md

# the core's layout: Magic draws it from the kit's generators, then EXTBlock is added
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

gds: build/gds/hakra_core.gds

build/magic/hakra_core.gds: layout/hakra_core.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/hakra_core.tcl

build/gds/hakra_core.gds: build/magic/hakra_core.gds layout/add_extblock.py
	mkdir -p build/gds
	klayout -b -r layout/add_extblock.py -rd src=$< -rd dst=$@

# the power-on detector's trip at the corners, crossings, sf and fs, and 100 fixed-seed samples; writes doc/por_trip.md
por-trip:
	$(PYTHON) tools/por_trip.py --samples 100

# the model's settling against load, step size and source resistance, parameters fitted at the five corners
model-sweep:
	signoff sim $(CONFIG) model -j 5 --out build/model_sweep
	$(PYTHON) model/sweep.py build/model_sweep/spec/model \
	  --source "signoff sim $(CONFIG) model, five corners, extracted core"

RUN ?= the last signoff run of $(CONFIG)

# the generated tables of README.md and doc/datasheet.md, from the last signoff run
results:
	$(PYTHON) tools/results_tables.py --run "$(RUN)"

# the datasheet's plots, from the waveforms of the last signoff run
plots:
	$(PYTHON) tools/plot_datasheet.py build/signoff/hakra/spec --run "$(RUN)"

layout_png: build/gds/hakra_core.gds layout/plot_layout.py
	klayout -b -r layout/plot_layout.py -rd gds=$< -rd lyp=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp -rd png=doc/hakra_core_layout.png

clean:
	rm -rf build
