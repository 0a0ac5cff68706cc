# Khurel column build

NAME ?= col16
CONFIG := configs/$(NAME).toml
PYTHON ?= python3
export PYTHONPATH := src
KHUREL := $(PYTHON) -m khurel
STAMP := build/setup.stamp

.PHONY: all col16 col32 setup config tables size schematic benches layout build designs accuracy energy signoff test check clean build-col16 build-col32 accuracy-col16 accuracy-col32 signoff-col16 signoff-col32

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
	@date -u +'---- %H:%M:%S device tables, shared by col16 and col32'
	$(MAKE) NAME=col16 tables
	@date -u +'---- %H:%M:%S pytest and the builds of col16 and col32, side by side'
	$(MAKE) -j3 -O test build-col16 build-col32
	@date -u +'---- %H:%M:%S accuracy and signoff run of col16 and col32, side by side'
	$(MAKE) -j4 -O accuracy-col16 accuracy-col32 signoff-col16 signoff-col32
	@date -u +'---- %H:%M:%S half-select sigma col16 and col32'
	$(KHUREL) lobes configs/col16.toml
	$(KHUREL) lobes configs/col32.toml
	@date -u +'---- %H:%M:%S compute step on the extracted columns'
	$(KHUREL) steps configs/col16.toml
	$(KHUREL) steps configs/col32.toml
	@date -u +'---- %H:%M:%S done'
	@echo "---- signoff/pending: what is unmet or not built yet ----"
	@cat signoff/pending

# One configuration's build, accuracy or sign-off, so that `make check` runs them side by side with the tests:
# each leaves cores idle in its single-threaded steps (the sizer's own arithmetic, layout, extraction, the
# planted faults' builds) and in the last runs of a batch. Each prints its start and end. A build's own stages
# run one after another (-j1), because each reads what the one before it wrote.
build-col16 build-col32: build-%: $(STAMP)
	@date -u +'---- %H:%M:%S build $*'
	$(MAKE) -j1 NAME=$* build
	@date -u +'---- %H:%M:%S build $* done'

accuracy-col16 accuracy-col32: accuracy-%: $(STAMP)
	@date -u +'---- %H:%M:%S accuracy $*'
	$(KHUREL) accuracy configs/$*.toml
	@date -u +'---- %H:%M:%S accuracy $* done'

signoff-col16 signoff-col32: signoff-%: $(STAMP)
	@date -u +'---- %H:%M:%S signoff run $*'
	signoff run signoff/$*.toml
	@date -u +'---- %H:%M:%S signoff run $* done'

clean:
	rm -rf build spec
