# nq_sleep through the stock OpenROAD flow on ihp-sg13g2 (work folders under build/flow), then its figures
.PHONY: flow
flow:
	sh flow/run.sh
	$(PYTHON) tools/logic_run.py flow
