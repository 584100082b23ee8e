# PLOTS
# The PNGs in doc/plots/ come from the run folders of a whole sign-off run (make check leaves them
# in build/signoff/boxqlock/spec): the bank bench at three corners, the loop bench's settling run
# at tt, and the model's noise and supply tables from the model bench's parameter files.
# PLOT_LABEL names that run in every title, e.g. make plots PLOT_LABEL="CI run of abc1234".
PLOT_PYTHON = /usr/bin/python3
SPEC_RUN = build/signoff/boxqlock/spec
PLOT_CORNERS = tt ss ff

.PHONY: plots plot-tables

plot-tables: build/boxqlock_model
	@mkdir -p build/plots
	@for corner in $(PLOT_CORNERS); do \
	    ./build/boxqlock_model --params $(SPEC_RUN)/model/$$corner/model.params \
	        --noise-table build/plots/noise_$$corner.txt --supply-table build/plots/supply_$$corner.txt \
	        > build/plots/model_$$corner.txt || exit 1; \
	done

plots: plot-tables
	@test -n "$(PLOT_LABEL)" || { echo "plots: PLOT_LABEL must name the run in $(SPEC_RUN)"; exit 1; }
	$(PLOT_PYTHON) tools/plots.py tuning --run tt $(SPEC_RUN)/bank/tt --run ss $(SPEC_RUN)/bank/ss \
	    --run ff $(SPEC_RUN)/bank/ff --label "$(PLOT_LABEL), bank bench at tt, ss and ff" --out doc/plots/tuning.png
	$(PLOT_PYTHON) tools/plots.py lock --table $(SPEC_RUN)/loop/tt/settle/loop_settle.table \
	    --label "$(PLOT_LABEL), loop bench at tt" --out doc/plots/lock_tt.png
	$(PLOT_PYTHON) tools/plots.py noise --table build/plots/noise_tt.txt \
	    --run "$(PLOT_LABEL), model bench's parameter file at tt" --out doc/plots/phase_noise_tt.png
	$(PLOT_PYTHON) tools/plots.py supply --run tt build/plots/supply_tt.txt --run ss build/plots/supply_ss.txt \
	    --run ff build/plots/supply_ff.txt --label "$(PLOT_LABEL), model bench's parameter files" \
	    --out doc/plots/supply_jitter.png

# DATASHEET
# The electrical table of doc/datasheet.md, from a whole sign-off run of the top level and the
# drawn blocks. RUN names the run at the table's head, e.g. make datasheet-table RUN="the CI run of abc1234".
REPORT = build/signoff/boxqlock/report.json

.PHONY: datasheet-table test-datasheet

datasheet-table:
	@test -n "$(RUN)" || { echo "datasheet-table: RUN must name the run of $(REPORT)"; exit 1; }
	python3 tools/datasheet_table.py $(REPORT) --run "$(RUN)" --doc doc/datasheet.md \
	    $(foreach config,$(DRAWN_CONFIGS),--block build/signoff/$(basename $(notdir $(config)))/report.json $(config))

test: test-datasheet

test-datasheet:
	python3 -m unittest discover -s tests/datasheet -p 'test_*.py'
