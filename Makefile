SPEC    ?= specs/default.toml
CONFIG  := signoff/ppf_frontend.toml
VENV    := .venv
PYTHON  := $(VENV)/bin/python
TOOL    := PYTHONPATH=src $(PYTHON) -m snipsize.cli
# netlist and layout use the standard library only, so a fault's copy of the
# project rebuilds them without a venv
WRITER  := PYTHONPATH=src python3 -m snipsize.cli
GENERATED := design/kit.toml design/sizes.toml cells benches/phase.sp benches/kickback.sp benches/sampling.sp \
             benches/noise_sizing.sp benches/noise_jitter.sp benches/noise_phase.sp benches/noise_static.sp \
             benches/buf_dc.sp benches/buf_vos.sp benches/buf_ac.sp benches/buf_off.sp benches/buf_tran.sp \
             benches/frontend_phase.sp benches/current.sp benches/mux_ron.sp benches/mux_leak.sp benches/pad_phase.sp

.PHONY: all kit sizes theory cells layout venv fresh extract test signoff pending check clean

all: kit sizes cells layout

kit: venv
	$(TOOL) kit --spec $(SPEC)

sizes: venv
	$(TOOL) solve --spec $(SPEC)

theory: venv
	$(TOOL) theory --spec $(SPEC)

cells:
	$(WRITER) netlist

layout:
	$(WRITER) layout

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e ".[test]"
	touch $@

# the committed generated files must be the ones the sources give
fresh:
	git diff --exit-code --stat -- $(GENERATED)

extract:
	signoff extract $(CONFIG) ppf_core test_buf test_mux4 ppf_frontend

test: venv
	$(PYTHON) -m pytest -q

signoff:
	python3 tools/timed.py build/signoff-time.txt signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

check: venv
	$(MAKE) SPEC=specs/default.toml all
	$(MAKE) fresh extract test
	$(MAKE) signoff; status=$$?; $(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
