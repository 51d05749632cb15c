# Long records from the model (the full linearity surface and two-tone intermodulation), recorded in doc/.
# The parameters come from the model bench's block runs at tt on the extracted whole circuit.
MODEL_CONFIG ?= $(CONFIG)
MODEL_RUN := build/signoff/model_records

.PHONY: model-records
model-records: all layout
	rm -rf $(MODEL_RUN)
	signoff sim $(MODEL_CONFIG) model --corner tt --out $(MODEL_RUN)
	$(PYTHON) -m model.records $(MODEL_RUN)/spec/model/tt/model_params.json doc
