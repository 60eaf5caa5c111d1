# Fabric clock PLL: tests, sign-off and the lock run

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/pll.toml
BLOCKS := pfd cp bias lf vv ring obuf prescaler counter div fmon

.PHONY: deps test pytest layout layout-plot signoff lock lock-one-run tuning-plot datasheet vco model model-params phase-noise logic flow duty blocks crossings selftest start tables clean

deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt

pytest: deps
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# The drawn pumps and their extraction with parallel fingers merged; none of it is committed. Every bench that
# holds pll_cp simulates the merged netlist, so the targets that run one build it first.
EXTRACTED := build/extracted/pll_cp_merged.spice

layout: deps
	$(PYTHON) layout/pll_cp.py build/gds/pll_cp.gds
	$(SIGNOFF) extract -D merged= --to build/magic --out build/signoff/pll_cp.magic signoff/pll_cp.toml pll_cp
	$(PYTHON) layout/merge_fingers.py build/magic/pll_cp.spice $(EXTRACTED)

$(EXTRACTED): layout/pll_cp.py layout/merge_fingers.py spice/pll_cp.spice signoff/pll_cp.toml
	$(MAKE) layout

layout-plot: deps
	$(PYTHON) layout/pll_cp.py build/gds/pll_cp.gds doc/pll_cp_layout.png

signoff: layout
	$(SIGNOFF) run $(CONFIG)

# CI's check: the unit tests, the layout, both sign-off configurations, then what is still open
test: pytest layout
	$(SIGNOFF) run $(CONFIG); status=$$?; \
	$(SIGNOFF) run signoff/pll_cp.toml || status=1; \
	echo; echo "Open items (signoff/pending):"; grep -v '^\s*\(#\|$$\)' signoff/pending; \
	exit $$status

# The loop at tt and N = 24 in its two-run form, as CI runs it, and the lock plot from it (25 minutes of wall time
# with the machine loaded). The commit is read before the run, because the tree may change while it lasts.
LOCK_COMMIT := $(shell git describe --always --dirty 2>/dev/null)

lock: deps $(EXTRACTED)
	$(SIGNOFF) sim $(CONFIG) loop_n24 --corner tt
	$(PYTHON) bench/plot_lock.py build/signoff/pll.sim.loop_n24/spec/loop_n24/tt doc/lock_transient.png --commit "$(LOCK_COMMIT)"

# The whole transistor deck in one run at tt and N = 24 (bench lock_n24), which no row reads. Its one run so far
# was stopped by the bench's limit, then 120 minutes, after about two CPU hours at tt, before it finished.
lock-one-run: deps $(EXTRACTED)
	$(SIGNOFF) sim $(CONFIG) lock_n24 --corner tt

# Tuning curves and the datasheet's results tables from the reports of the last signoff run in build/signoff.
# RUN names that run in the plot's title and the table's note, e.g. RUN="the CI run of 2f12af1".
tuning-plot: deps
	$(if $(RUN),,$(error give RUN, the run that wrote build/signoff))
	$(PYTHON) bench/plot_tuning.py $(foreach corner,tt ss ff,build/signoff/pll/spec/model/$(corner)/model_parameters.json) --run "$(RUN)" --out doc/tuning_curves.png

datasheet: deps
	$(if $(RUN),,$(error give RUN, the run that wrote build/signoff))
	$(PYTHON) doc/datasheet_table.py build/signoff/pll build/signoff/pll_cp --run "$(RUN)"

# The self-test run at both ratios and every corner (about 40 CPU minutes a run); not run by CI
selftest: $(EXTRACTED)
	$(SIGNOFF) sim $(CONFIG) selftest_n12 selftest_n24 --corner tt,ss,ff

# The loop's start from the band search's end at N = 12 and ff, the worst case (about 21 CPU minutes)
start: $(EXTRACTED)
	$(SIGNOFF) sim $(CONFIG) start_n12 --corner ff

vco: $(EXTRACTED)
	$(SIGNOFF) sim $(CONFIG) vco --corner tt

# Loop model at the typical corner, and the phase noise by source that it writes
model: deps $(EXTRACTED)
	$(SIGNOFF) sim $(CONFIG) model --corner tt

# Loop model parameters at tt for the logic bench, which runs no ngspice. The model bench stops with an error when
# the committed file's tables differ in shape from its own, after it has written the fresh file, hence the dash
model-params: deps $(EXTRACTED)
	-$(SIGNOFF) sim $(CONFIG) model --corner tt
	$(PYTHON) model/freeze_params.py

phase-noise: model
	$(PYTHON) model/jitter.py build/signoff/pll.sim.model/spec/model/tt doc/phase_noise.png

logic: deps
	$(SIGNOFF) sim $(CONFIG) logic

# The controller through the kit's stock OpenROAD flow (about 6 CPU minutes on two threads)
flow:
	$(SIGNOFF) sim $(CONFIG) flow

# Duty cycle at 600 MHz over the duty_cycle row's 30 mismatch samples, each at -40, 27 and 125 C (about 18 CPU s a sample)
duty: deps
	$(SIGNOFF) sim $(CONFIG) duty --corner tt

# Every block deck once at the typical corner
blocks: $(EXTRACTED)
	for bench in $(BLOCKS); do $(SIGNOFF) sim $(CONFIG) $$bench --corner tt || exit 1; done

# Every block bench, div and vco at the four crossings, two runs at a time (about four CPU hours, half of it
# the monitor deck); not run by CI. The figures land in build/crossings/table.md.
crossings: $(EXTRACTED)
	$(PYTHON) bench/crossings/run_crossings.py --out build/crossings --parallel 2

tables:
	$(PYTHON) tools/gmid/gmid_tables.py

clean:
	rm -rf build
