# ONARD: divide-by-16 injection-locked prescaler, IHP SG13G2.
# make demo   the chain at tt dividing 60.5 GHz: ratio, output swing, power, and build/demo/demo.png
# make test   measurement tests, then signoff run on every configuration in signoff/, then the
#             pending list
# make runs   the recorded sweeps under runs/ (outside CI; minutes to an hour)
# make results  README's and the datasheet's results table from the last `make test`
# make datasheet  the datasheet's curves (doc/img/ds_*.png) from the recorded runs and the model

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
KLAYOUT = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
.DEFAULT_GOAL := demo

layout: build/layout/ilfd1.gds

build/layout/ilfd1.gds: layout/ilfd1.py
	$(KLAYOUT) -r layout/ilfd1.py

# The layout picture is committed; remake it after a change of the drawing.
layout-png: build/layout/ilfd1.gds
	$(KLAYOUT) -r layout/plot.py

.PHONY: layout layout-png demo test pytest signoff pending results datasheet runs runs-band runs-lock runs-crossings runs-mismatch runs-ptat runs-settle runs-step runs-model runs-model-step runs-sensitivity runs-noise runs-trim runs-soa vce clean

demo: layout
	signoff sim signoff/onard.toml chain --corner tt --samples 0 --at fin=60.5e9 --at vpad=0.25 --out build/demo
	$(PYTHON) benches/plot_demo.py build/demo build/demo/demo.png

# The tests run beside the sign-off runs, on a core that those leave free; their log is printed
# once both are done, and either failing fails the target.
test: layout
	@mkdir -p build/logs; \
	$(PYTHON) -m pytest -q tests > build/logs/pytest.log 2>&1 & tests=$$!; \
	$(MAKE) --no-print-directory signoff; status=$$?; \
	wait $$tests; tstatus=$$?; \
	echo "== $(PYTHON) -m pytest -q tests"; cat build/logs/pytest.log; \
	$(MAKE) --no-print-directory pending; \
	if [ $$tstatus -ne 0 ]; then echo "make test: the tests failed" >&2; fi; \
	test $$status -eq 0 -a $$tstatus -eq 0

pytest:
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, so the small one fills the cores that the large one's
# last runs leave idle; each log is printed whole once both are done.
signoff: layout
	@mkdir -p build/logs; status=0; pids=""; \
	for c in $(SIGNOFF_CONFIGS); do signoff run $$c > build/logs/$$(basename $$c .toml).log 2>&1 & pids="$$pids $$!"; done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for c in $(SIGNOFF_CONFIGS); do echo "== signoff run $$c"; cat build/logs/$$(basename $$c .toml).log; done; \
	exit $$status

pending:
	@echo "== signoff/pending (open items, each with its reason)"; cat signoff/pending

results:
	$(PYTHON) doc/results_table.py

# The output waveform is the demo's; the other curves come from runs/model/tt,
# runs/sensitivity, runs/band/extracted and runs/noise.
datasheet: demo
	cp build/demo/demo.png doc/img/chain_tt_60g5.png
	$(PYTHON) doc/plots.py --out doc/img

runs: runs-band runs-lock runs-crossings runs-mismatch runs-ptat runs-settle runs-step runs-model runs-model-step runs-sensitivity runs-noise runs-trim runs-soa

# The tester's window's basis (benches/trim.py takes its drifts from this record).
runs-trim: layout
	$(PYTHON) runs/trim_window.py --out runs/trim

runs-band: layout
	$(PYTHON) runs/band_sweep.py --out runs/band/extracted

runs-lock: layout
	$(PYTHON) runs/chain_edges.py --out runs/lock/chain_250mv --vpad 0.25
	$(PYTHON) runs/chain_edges.py --out runs/lock/chain_150mv_tt --vpad 0.15 --corner tt

runs-crossings: layout
	$(PYTHON) runs/crossings.py --out runs/crossings --jobs 3

runs-settle: layout
	$(PYTHON) runs/settle.py --out runs/settle

runs-step: layout
	$(PYTHON) runs/step_bound.py --out runs/step_bound --jobs 3

runs-noise: layout
	$(PYTHON) runs/noise.py --out runs/noise

# Every HBT's largest VCE at 2.7 V and 125 C, full and short record.
runs-soa: layout
	$(PYTHON) runs/soa.py --out runs/soa --jobs 3

runs-ptat: layout
	$(PYTHON) runs/ptat_op.py --out runs/ptat

# The model bench at tt, its parameters and figures kept for the datasheet's curves.
runs-model: layout
	rm -rf build/runs/model
	# signoff sim exits non-zero when the row misses; the copy below fails if the bench made no figures
	-signoff sim signoff/onard.toml model --corner tt --samples 0 --out build/runs/model
	mkdir -p runs/model/tt
	cp build/runs/model/spec/model/tt/model.json build/runs/model/spec/model/tt/figures.txt \
	  build/runs/model/spec/model/tt/lock.log runs/model/tt/

# The model bench's lock runs and free-running ring against finer step bounds.
runs-model-step: layout
	rm -rf build/runs/model_step
	signoff sim runs/model_step.toml model_step --corner tt --samples 0 --out build/runs/model_step
	mkdir -p runs/model/step
	cp build/runs/model_step/spec/model_step/tt/step.md build/runs/model_step/spec/model_step/tt/lock.log \
	  runs/model/step/

runs-sensitivity: layout
	rm -rf build/runs/sensitivity
	signoff sim runs/sensitivity.toml sensitivity --corner tt --samples 0 --out build/runs/sensitivity
	mkdir -p runs/sensitivity
	cp build/runs/sensitivity/spec/sensitivity/tt/points.csv build/runs/sensitivity/spec/sensitivity/tt/lock.log \
	  runs/sensitivity/

runs-mismatch: layout
	$(PYTHON) runs/lock_mismatch.py --out runs/lock_mismatch --seed 11 --jobs 3

# The chain bench's VCE probes are generated from the cells (committed with their generator).
vce:
	$(PYTHON) benches/gen_vce.py --cells cells --top onard --inst xdut --deck benches/chain.sp \
	  --source-base xdut.vcs --source-base xdut.vcso --source-cell ptat -o benches/vce_chain.inc \
	  --script benches/vce_chain.cmd --peaks benches/vce_chain_peaks.cmd

clean:
	rm -rf build
