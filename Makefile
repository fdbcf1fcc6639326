# otadi: set-up, build, tests and sign-off
VENV ?= .venv
PYTHON ?= $(VENV)/bin/python
BOOTSTRAP ?= $(shell command -v python3.11 || command -v python3)
SET ?= core
STRIP_CELLS ?= adamp_x1 adamp_x2 adamp_x4 adamp_x8 ao21_x1
STUDY_CELLS ?= adamp_x1 adamp_x2 adamp_x4 adamp_x8 ao21_x1 split_x1

.PHONY: setup build views char lib block test strip study sizing quiet review signoff clean

$(VENV)/installed: pyproject.toml
	$(BOOTSTRAP) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --disable-pip-version-check -q -e ".[test]"
	touch $@

setup: $(VENV)/installed

build: setup
	mkdir -p build
	$(PYTHON) -m otadi.cli build $(foreach name,$(SET),--set $(name)) --out build/

views: build
	cp build/lef/otadi.lef lef/otadi.lef
	cp build/verilog/otadi.v verilog/otadi.v
	cp build/spice/*.spice cells/

char: setup
	PATH=$(abspath $(VENV))/bin:$$PATH $(PYTHON) -m otadi.cli char --corner typ --corner slow --out build/lib $(if $(JOBS),--jobs $(JOBS))

lib: char
	cp build/lib/*.lib build/lib/*.report lib/

block: setup
	PATH=$(abspath $(VENV))/bin:$$PATH $(PYTHON) -m otadi.cli block --verilog tests/cases/bus8.v --out build/block $(if $(JOBS),--jobs $(JOBS))

# One worker per core this process may use (tests/conftest.py), each test sent to the first free one
test: setup
	$(PYTHON) -m pytest -q -n auto --dist worksteal

strip: setup
	PATH=$(abspath $(VENV))/bin:$$PATH signoff extract signoff/otadi.toml $(STRIP_CELLS)
	$(PYTHON) -m otadi.study.strip --out build/strip $(addprefix --cell ,$(STRIP_CELLS))

study: setup
	PATH=$(abspath $(VENV))/bin:$$PATH signoff extract signoff/otadi.toml $(STUDY_CELLS)
	$(PYTHON) -m otadi.study.energy --out build/study $(if $(JOBS),--jobs $(JOBS))
	$(PYTHON) -m otadi.study.noise --out build/study $(if $(JOBS),--jobs $(JOBS))
	$(PYTHON) -m otadi.study.conventional --out build/study

sizing: setup
	$(PYTHON) -m otadi.study.sizing --extracted --out build/sizing $(if $(JOBS),--jobs $(JOBS))

quiet: setup
	$(PYTHON) -m otadi.study.quiet --out build/quiet

review: setup
	$(PYTHON) -m otadi.study.review --out build/review

signoff: build
	PATH=$(abspath $(VENV))/bin:$$PATH signoff run signoff/otadi.toml

clean:
	rm -rf build
