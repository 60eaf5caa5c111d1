# Fabric clock PLL: tests, sign-off and the lock run

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/pll.toml
BLOCKS := pfd cp bias lf vv ring obuf prescaler counter div fmon

.PHONY: deps test pytest layout layout-plot signoff lock vco model phase-noise logic blocks crossings selftest start tables clean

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

# The whole transistor loop at the typical corner, N = 24, and its plot (about two CPU hours)
lock: deps $(EXTRACTED)
	$(SIGNOFF) sim $(CONFIG) lock_n24 --corner tt
	$(PYTHON) bench/plot_lock.py build/signoff/pll.sim.lock_n24/spec/lock_n24/tt transistor doc/lock_transient.png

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

phase-noise: model
	$(PYTHON) model/jitter.py build/signoff/pll.sim.model/spec/model/tt doc/phase_noise.png

logic: deps
	$(SIGNOFF) sim $(CONFIG) logic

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
