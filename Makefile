PYTHON ?= python3
VENV := .venv
VENV_PY := $(VENV)/bin/python
PY ?= $(VENV_PY)
SIGNOFF ?= signoff
CONFIG := signoff/integrator.toml

# pip and matplotlib must not need a HOME
export PIP_DISABLE_PIP_VERSION_CHECK := 1
export MPLBACKEND := Agg
export OPENBLAS_NUM_THREADS := 1
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib

.PHONY: all layouts test signoff venv clean check-model model-study sizing opamp-figures mismatch-500 corners help

all: layouts
	$(SIGNOFF) run $(CONFIG)

layouts: venv
	$(PY) -m lualoopcells.build build

test: venv
	@status=0; $(VENV_PY) -m pytest -q tests || status=$$?; \
	if [ $$status -eq 5 ]; then echo "make test: pytest collected no tests" >&2; fi; \
	exit $$status

signoff:
	$(SIGNOFF) run $(CONFIG)

help:
	@echo "make all            builds every layout and netlist, then runs sign-off (the default target)"
	@echo "make layouts        builds every layout and netlist into build/"
	@echo "make test           runs the test suite"
	@echo "make signoff        runs sign-off on what build/ holds"
	@echo "make venv           creates .venv and installs the project with its test packages"
	@echo "make clean          removes build/, the egg-info and the caches"
	@echo "make check-model    runs the modulator model's checks"
	@echo "make model-study    prints the model study's tables, redraws doc/figures and times the model"
	@echo "make sizing         runs the op-amp's hand sizing at every corner and prints each check"
	@echo "make opamp-figures  runs the hand sizing and the benches at every corner and bias, rewrites doc/opamp_figures.md"
	@echo "make mismatch-500   runs the mismatch bench over 500 samples at the slow corner, rewrites doc/mismatch_500.md"
	@echo "make corners        runs the loop over MOS, res and cap corners, bias and output level, rewrites doc/corners.md"
	@echo "make help           lists these targets"

# VIRTUAL ENVIRONMENT
venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	test -x $(VENV_PY) || $(PYTHON) -m venv $(VENV)
	@$(VENV_PY) -c 'import tomllib; project = tomllib.load(open("pyproject.toml", "rb"))["project"]; \
	print("installing lualoopcells with", ", ".join(project["dependencies"] + project["optional-dependencies"]["test"]), \
	"into $(VENV); pip runs quietly for up to a minute")'
	$(VENV_PY) -m pip install --quiet --no-cache-dir -e '.[test]'
	touch $@

clean:
	rm -rf build *.egg-info .pytest_cache
	find . -path ./$(VENV) -prune -o -name __pycache__ -type d -prune -exec rm -rf {} +

# The model check needs the environment but must not reinstall it in a sign-off copy.
check-model: | $(VENV)/.installed
	$(VENV_PY) -m lualoopcells.model.check

sizing: | $(VENV)/.installed
	$(VENV_PY) -m lualoopcells.sizing.opamp

opamp-figures: | $(VENV)/.installed
	$(VENV_PY) -m lualoopcells.opamp_figures

corners: | $(VENV)/.installed
	$(VENV_PY) -m lualoopcells.corners

model-study: | $(VENV)/.installed
	$(VENV_PY) -m lualoopcells.model.study
	$(VENV_PY) -m lualoopcells.model.calibration
	MPLBACKEND=Agg $(VENV_PY) -m lualoopcells.model.figures
	$(VENV_PY) -m lualoopcells.model.benchmark

# The bias tolerance rows use the same bench, so the nominal bias is named to run one set.
mismatch-500: MISMATCH_RUN = $(SIGNOFF) sim $(CONFIG) mismatch --corner slow --samples 500 --at ibias=1.5e-6
mismatch-500: | $(VENV)/.installed
	$(MISMATCH_RUN)
	$(PY) -m lualoopcells.mismatch_report build/signoff/integrator.sim.mismatch --out doc/mismatch_500.md \
		--samples 500 --command "$(MISMATCH_RUN)"
