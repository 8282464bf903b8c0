CORNER ?= tt
BEHAVIOURAL ?=
VENV := .venv
PYTHON_BASE ?= python3.11
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: loop test pytest signoff venv

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

# whole loop at one corner, then its lock plot
loop: venv
	-OCTANT_BEHAVIOURAL="$(BEHAVIOURAL)" signoff sim signoff/octant.toml loop --corner $(CORNER)
	python3 -m octant.plot_lock build/signoff/octant.sim.loop/spec/loop/$(CORNER)/loop_trace.csv \
		docs/plots/lock_$(CORNER).png

pytest: venv
	python3 -m pytest -q tests

signoff: venv
	signoff run signoff/octant.toml

test: pytest signoff
	@echo "signoff/pending:"
	@cat signoff/pending
