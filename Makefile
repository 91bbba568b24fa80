PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

CELLS := npn_cell guard_ring nmos_pair pmos_pair nmos_mirror pmos_mirror mos_cap varactor rppd_string mim_array spiral_ct
# blocks drawn from the primitives' generators, each by its own module in howspark/blocks
BLOCKS := tune_dac
# cells whose schematics the sizing writes, netlisted like the test cells but with no layout yet
SIZED := schmitt spike uwb_pulser tune_dac
CONFIGS := signoff/primitives.toml signoff/pulser.toml
XSCHEM := xschem --rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc -n -s -q -x \
	--tcl 'set top_is_subckt 1; set undo_type memory'

# cells that hold an npn13G2 or a matched pair or mirror, which the guard-ring check judges
GUARDED := npn_cell guard_ring nmos_pair pmos_pair nmos_mirror pmos_mirror

GDS := $(CELLS:%=build/gds/%.gds)
BLOCK_GDS := $(BLOCKS:%=build/gds/%.gds)
SPICE := $(CELLS:%=build/spice/%.spice) $(SIZED:%=build/spice/%.spice)
SOURCES := $(wildcard howspark/*.py howspark/*/*.py)

.PHONY: all install models gds blocks netlists signoff test check-guards check-estimate em clean

# a target whose command failed part way is removed, so that the next make does not take it as built
.DELETE_ON_ERROR:

# cells that hold a spiral, whose extracted netlist we write ourselves
OWN := spiral_ct
OWN_NETLISTS := $(OWN:%=build/own/%.spice)

# gate capacitors, whose RF netlist we write ourselves with the kit's rfmode=1
RF := varactor mos_cap
RF_NETLISTS := $(RF:%=build/rf/%.spice)

all: install models gds blocks netlists $(OWN_NETLISTS) $(RF_NETLISTS)

install: build/.installed

# Only the dependencies are installed: the package runs from this folder (python3 -m), so a
# copy of the project, such as the one signoff plants a fault in, runs its own code.
DEPENDENCIES = $(PYTHON) -c 'import tomllib; p = tomllib.load(open("pyproject.toml", "rb"))["project"]; \
	print(" ".join(p["dependencies"] + p["optional-dependencies"]["test"]))'

build/.installed: pyproject.toml
	mkdir -p build
	$(PYTHON) -m pip install --quiet $$($(DEPENDENCIES))
	touch $@

# The model is committed. make rewrites it in place and a test compares it with a fresh copy,
# so a changed generator or kit shows up in git rather than stopping the build.
models: models/inductor3.lib

models/inductor3.lib: howspark/spiral.py howspark/models.py howspark/kit.py | build/.installed
	$(PYTHON) -m howspark.spiral $@

gds: $(GDS)

build/gds/%.gds: $(SOURCES) build/.installed
	$(PYTHON) -m howspark.cells build/gds $*

blocks: $(BLOCK_GDS)

$(BLOCK_GDS): build/gds/%.gds: $(SOURCES) build/.installed
	$(PYTHON) -m howspark.blocks.$* $@

netlists: $(SPICE)

# xschem wants its user folder, which an empty HOME lacks
build/spice/%.spice: xschem/%.sch
	mkdir -p build/spice $(HOME)/.xschem
	cd build/spice && $(XSCHEM) -o $(CURDIR)/build/spice -N $*.spice $(CURDIR)/$<
	grep -q '^\.subckt $* ' $@

build/own/%.spice: build/gds/%.gds build/spice/%.spice extract/capacitance.tcl howspark/extract.py
	$(PYTHON) -m howspark.extract $* --gds build/gds/$*.gds --schematic build/spice/$*.spice \
		--out $@ --folder build/own/$*

build/rf/%.spice: build/gds/%.gds build/spice/%.spice extract/capacitance.tcl howspark/rfextract.py howspark/extract.py
	$(PYTHON) -m howspark.rfextract $* --gds build/gds/$*.gds --schematic build/spice/$*.spice \
		--out $@ --folder build/rf/$*

signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

check-guards: $(GUARDED:%=build/gds/%.gds) $(BLOCK_GDS)
	$(PYTHON) -m howspark.checks.guards $^

# the pulse benches' FFT peaks and long-mode bands against equation (3) and the Gaussian
# envelope, corner by corner, from the last signoff run of the pulser and the netlists it simulated
check-estimate:
	$(PYTHON) -m howspark.checks.estimate build/signoff/pulser/spec/values.csv

# The EM solve of the drawn spiral at spiral_ct's and the pulser's sizes with gds2palace and
# Palace, each metal model on 3 MPI processes. It installs its own optional group and stays out of CI.
EM_DEPENDENCIES = $(PYTHON) -c 'import tomllib; \
	print(" ".join(tomllib.load(open("pyproject.toml", "rb"))["project"]["optional-dependencies"]["em"]))'

em: install
	$(PYTHON) -m pip install --quiet $$($(EM_DEPENDENCIES))
	$(PYTHON) -m howspark.em --folder build/em --table build/em/spiral_em.csv

test: all
	$(PYTHON) -m pytest -q
	$(MAKE) --no-print-directory check-guards

clean:
	rm -rf build
