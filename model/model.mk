MODEL_RECORDS := build/model

.PHONY: model-records

# The noise bench runs first, at tt, and its reading_noise_uv_est sets the model's noise. A failed
# noise run stops the target before the longer model bench.
# The model bench runs once on the transistors at tt, and the model then takes the long sweeps
# with the parameters that it printed. A failed bench or a missed row is still recorded, and
# the target then fails with signoff's status.
model-records: deps all
	@mkdir -p $(MODEL_RECORDS)
	signoff sim signoff/elbtherm.toml noise --corner tt --out $(MODEL_RECORDS)/noise > $(MODEL_RECORDS)/noise.txt 2>&1 \
		|| { cat $(MODEL_RECORDS)/noise.txt; echo "model-records: the noise bench failed"; exit 1; }
	signoff sim signoff/elbtherm.toml model --corner tt --out $(MODEL_RECORDS)/bench > $(MODEL_RECORDS)/bench.txt 2>&1; \
		echo $$? > $(MODEL_RECORDS)/bench.status; cat $(MODEL_RECORDS)/bench.txt
	$(PYTHON) -m elbtherm.model records $(MODEL_RECORDS)/bench/spec/model/tt/command.log \
		$(MODEL_RECORDS)/noise/spec/noise/tt/run.log $(MODEL_RECORDS)
	$(PYTHON) tools/plot_model.py $(MODEL_RECORDS)/sweep.csv $(MODEL_RECORDS)/noise_sweep.csv $(MODEL_RECORDS)/model_trim_error.png
	$(PYTHON) tools/plot_alert_ramp.py $(MODEL_RECORDS)/alert_ramp.csv $(MODEL_RECORDS)/model_alert_ramp.png
	@status=$$(cat $(MODEL_RECORDS)/bench.status); \
		echo "signoff_status = $$status" >> $(MODEL_RECORDS)/records.txt; cat $(MODEL_RECORDS)/records.txt; exit $$status
