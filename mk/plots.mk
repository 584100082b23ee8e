# PLOTS
# The PNGs in doc/plots/ come from the runs that `make plot-runs` leaves in build/signoff/
# (the bank bench at three corners, the loop bench at tt) and from the model's noise table.
# NOISE_PARAMS may name the parameter file of another run at tt, and NOISE_RUN is printed on the plot.
PLOT_PYTHON = /usr/bin/python3
RUNS = build/signoff
NOISE_PARAMS = $(RUNS)/sim.loop.tt/spec/loop/tt/model.params
NOISE_RUN = the loop bench at tt

.PHONY: plots plot-runs plot-noise

plot-runs: all
	$(MAKE) --no-print-directory bank CORNER=tt
	$(MAKE) --no-print-directory bank CORNER=ss
	$(MAKE) --no-print-directory bank CORNER=ff
	$(MAKE) --no-print-directory loop CORNER=tt

plots: build/boxqlock_model plot-noise
	@mkdir -p build/plots doc/plots
	$(PLOT_PYTHON) tools/plots.py tuning --run tt $(RUNS)/sim.bank.tt/spec/bank/tt \
	    --run ss $(RUNS)/sim.bank.ss/spec/bank/ss --run ff $(RUNS)/sim.bank.ff/spec/bank/ff --out doc/plots/tuning.png
	$(PLOT_PYTHON) tools/plots.py lock --table $(RUNS)/sim.loop.tt/spec/loop/tt/settle/loop_settle.table \
	    --out doc/plots/lock_tt.png

plot-noise: build/boxqlock_model
	@mkdir -p build/plots doc/plots
	./build/boxqlock_model --params $(NOISE_PARAMS) --noise-table build/plots/noise_tt.txt > build/plots/model_tt.txt
	$(PLOT_PYTHON) tools/plots.py noise --table build/plots/noise_tt.txt --run "$(NOISE_RUN)" \
	    --out doc/plots/phase_noise_tt.png

# DATASHEET
# The electrical table of doc/datasheet.md, from a whole sign-off run. RUN names the run at the
# table's head, e.g. make datasheet-table RUN="the CI run of abc1234".
REPORT = build/signoff/boxqlock/report.json

.PHONY: datasheet-table test-datasheet

datasheet-table:
	@test -n "$(RUN)" || { echo "datasheet-table: RUN must name the run of $(REPORT)"; exit 1; }
	python3 tools/datasheet_table.py $(REPORT) --run "$(RUN)" --doc doc/datasheet.md

test: test-datasheet

test-datasheet:
	python3 -m unittest discover -s tests/datasheet -p 'test_*.py'
