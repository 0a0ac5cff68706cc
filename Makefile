# Khurel column build

NAME ?= col16
CONFIG := configs/$(NAME).toml
PYTHON ?= python3
export PYTHONPATH := src
KHUREL := $(PYTHON) -m khurel
STAMP := build/setup.stamp

.PHONY: all col16 col32 setup config tables size schematic benches layout build designs accuracy energy signoff test check clean

# Main job
all: $(NAME)

col16 col32: $(STAMP)
	$(MAKE) NAME=$@ build signoff

# Python dependencies
# Install the dependencies only and never khurel, because a copy of the tree must run its own sources
# from PYTHONPATH=src (Design review of the plan, R4).
setup: $(STAMP)

$(STAMP): pyproject.toml
	mkdir -p build
	$(PYTHON) -c 'import tomllib; p = tomllib.load(open("pyproject.toml", "rb"))["project"]; print("\n".join(p["dependencies"] + p["optional-dependencies"]["test"]))' > build/requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r build/requirements.txt
	mkdir -p $(HOME)/.xschem
	touch $@

# Stages
config: $(STAMP)
	$(KHUREL) check $(CONFIG)

tables: config
	$(KHUREL) tables $(CONFIG)

size: tables
	$(KHUREL) size $(CONFIG)

schematic: size
	$(KHUREL) schematic $(CONFIG)

benches: config
	$(KHUREL) benches $(CONFIG)

layout: size
	$(KHUREL) layout $(CONFIG)

build: tables size schematic benches layout

# Compare the cell's predictions with ngspice on its schematic
accuracy: schematic
	$(KHUREL) accuracy $(CONFIG)

# Run the read energy study on the schematic
energy: size
	$(KHUREL) energy $(CONFIG)

# Copy small views into designs/NAME
designs: schematic benches
	$(KHUREL) designs $(CONFIG)

signoff: $(STAMP)
	signoff run signoff/$(NAME).toml

# Tests and full check
test: $(STAMP)
	$(PYTHON) -m pytest -q

check: $(STAMP)
	@date -u +'---- %H:%M:%S pytest'
	$(MAKE) test
	@date -u +'---- %H:%M:%S build col16 and col32'
	$(MAKE) NAME=col16 build
	$(MAKE) NAME=col32 build
	@date -u +'---- %H:%M:%S accuracy col16 and col32'
	$(KHUREL) accuracy configs/col16.toml
	$(KHUREL) accuracy configs/col32.toml
	@date -u +'---- %H:%M:%S signoff run col16'
	signoff run signoff/col16.toml
	@date -u +'---- %H:%M:%S signoff run col32'
	signoff run signoff/col32.toml
	@date -u +'---- %H:%M:%S half-select sigma col16 and col32'
	$(KHUREL) lobes configs/col16.toml
	$(KHUREL) lobes configs/col32.toml
	@date -u +'---- %H:%M:%S compute step on the extracted columns'
	$(KHUREL) steps configs/col16.toml
	$(KHUREL) steps configs/col32.toml
	@date -u +'---- %H:%M:%S done'
	@echo "---- signoff/pending: what is unmet or not built yet ----"
	@cat signoff/pending

clean:
	rm -rf build spec
