# Khurel: `make` runs the main job (build and sign off col16); `make check` runs the tests, builds every
# layout and netlist of both configurations from source and signs both off (Khurel: architecture, section 5).
# Every stage runs from this tree: PYTHONPATH=src, never an installed khurel (design review R4).

NAME ?= col16
CONFIG := configs/$(NAME).toml
PYTHON ?= python3
export PYTHONPATH := src
KHUREL := $(PYTHON) -m khurel

.PHONY: all col16 col32 setup config schematic benches layout build designs signoff test check clean

all: $(NAME)

col16 col32:
	$(MAKE) NAME=$@ build signoff

# Dependencies only, read from pyproject.toml; khurel itself is never installed.
setup:
	mkdir -p build
	$(PYTHON) -c 'import tomllib; p = tomllib.load(open("pyproject.toml", "rb"))["project"]; print("\n".join(p["dependencies"] + p["optional-dependencies"]["test"]))' > build/requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r build/requirements.txt
	mkdir -p $(HOME)/.xschem

config:
	$(KHUREL) check $(CONFIG)

schematic: config
	$(KHUREL) schematic $(CONFIG)

benches: config
	$(KHUREL) benches $(CONFIG)

layout: config
	$(KHUREL) layout $(CONFIG)

build: schematic benches layout

# Copies the small views of build/NAME/ into designs/NAME/ for committing.
designs: schematic benches
	$(KHUREL) designs $(CONFIG)

signoff:
	signoff run signoff/$(NAME).toml

test:
	$(PYTHON) -m pytest -q

check: setup
	@date -u +'---- %H:%M:%S pytest'
	$(MAKE) test
	@date -u +'---- %H:%M:%S build col16 and col32'
	$(MAKE) NAME=col16 build
	$(MAKE) NAME=col32 build
	@date -u +'---- %H:%M:%S signoff run col16'
	signoff run signoff/col16.toml
	@date -u +'---- %H:%M:%S signoff run col32'
	signoff run signoff/col32.toml
	@date -u +'---- %H:%M:%S done' 
	@echo "---- signoff/pending: what is unmet or not built yet ----"
	@cat signoff/pending

clean:
	rm -rf build spec
