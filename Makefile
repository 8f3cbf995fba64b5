# Asdec: `make` builds the library, `make check` judges what it built.

SIGNOFF ?= signoff
STAGE := scripts/stage

# The venv is made and filled on first use, and again whenever pyproject.toml changes. Its
# Python is exported with its full path, so that signoff's bench commands and the builds of
# its fault copies use it too. A PYTHON given by the caller replaces it and nothing is made.
VENV := .venv
ifeq ($(origin PYTHON),undefined)
PYTHON := $(CURDIR)/$(VENV)/bin/python
SETUP := $(VENV)/installed
endif
export PYTHON

# JOBS=N runs N ngspice processes at once; by default the pool takes the cores it is given
JOBS ?=
POOL := $(if $(JOBS),--jobs $(JOBS))

SLICES := asdec_dec2to4_cmos asdec_dec2to4_cmos_inv asdec_dec2to4_lp asdec_dec2to4_hp \
	asdec_dec2to4_lpi asdec_dec2to4_hpi
PERIPHERY := asdec_postdec_nor2 asdec_postdec_nand2 asdec_mux2_tg asdec_linedrv_tri \
	asdec_demux2_pt asdec_demux2_cmos
CELLS := $(SLICES) $(PERIPHERY)
COLUMNS := asdec_dec4to16_lp asdec_dec4to16_hp asdec_dec4to16_cmos
KIT := kit_dec2to4_nor kit_dec2to4_nand kit_nor2 kit_nand2 kit_mux2 kit_ebufn2 kit_demux2
CONFIGS := signoff/asdec.toml signoff/periphery.toml signoff/arrays.toml
LIMITS := $(wildcard signoff/*.limits.toml)

.PHONY: all venv corners gds tiles columns kit pair-schematic lef lib specify reference views pictures inverter check validate test extract count coupling margins handcheck column-check report clean

all: gds tiles columns lef kit lib

venv: $(SETUP)

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --no-cache-dir --quiet -e ".[test]"
	touch $@

# LAYOUT
gds: $(SETUP)
	$(PYTHON) -m asdec.build --out build/gds --devices build/devices $(CELLS)

tiles: gds
	$(PYTHON) -m asdec.tiles --gds build/gds $(CELLS)
	$(PYTHON) -m asdec.tiles --gds build/gds --pairs $(CELLS)

# The 4-16 columns, assembled from the slices' GDS
columns: gds
	$(PYTHON) -m asdec.columns --gds build/gds --out build/gds $(COLUMNS)

# Kit-cell equivalents of the slices, for comparison after extraction
kit: $(SETUP)
	$(PYTHON) -m asdec.kit --out build/gds $(KIT)

# Rewrites the committed schematic of the pair tile from the slices' schematics and LEF
pair-schematic: $(SETUP)
	$(PYTHON) -m asdec.tiles --pairs-schematic $(CELLS)

lef: extract
	$(PYTHON) -m asdec.lef --netlists build/extracted --out build/lef $(CELLS:%=build/gds/%.gds)

# LIBERTY, on the netlists of signoff extract, at the corners of each configuration's limits
lib: extract
	$(PYTHON) -m asdec.characterise --limits signoff/asdec.limits.toml $(POOL) --out build/lib $(SLICES)
	$(PYTHON) -m asdec.characterise --limits signoff/periphery.limits.toml $(POOL) --prefix asdec_periphery \
		--out build/lib $(PERIPHERY)

# Liberty and the benches at the fast corners of signoff/corners.toml; CI runs neither and
# nothing judges them
corners: extract kit
	$(SIGNOFF) extract signoff/arrays.toml $(KIT)
	$(STAGE) corners-lib $(PYTHON) -m asdec.characterise --limits signoff/corners.toml --made-by "make corners" \
		$(POOL) --work build/corners/char --out build/corners/lib $(SLICES)
	$(STAGE) corners-lib-periphery $(PYTHON) -m asdec.characterise --limits signoff/corners.toml \
		--made-by "make corners" $(POOL) --prefix asdec_periphery --work build/corners/char \
		--out build/corners/lib $(PERIPHERY)
	$(STAGE) corners-benches $(PYTHON) -m asdec.bench.corners --corners signoff/corners.toml $(POOL) \
		--out build/corners $(CELLS) $(COLUMNS) $(KIT)
	cp build/corners/lib/*.lib lib/

# Our method on four kit cells against the kit's typical tables; it gates nothing
REFERENCE := sg13g2_inv_1 sg13g2_nor2_1 sg13g2_mux2_1 sg13g2_ebufn_2
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
reference: gds
	$(SIGNOFF) extract signoff/asdec.toml $(REFERENCE)
	$(PYTHON) -m asdec.characterise.reference --kit-lib $(KIT_LIB) --netlists build/extracted \
		--work build/reference $(POOL) $(REFERENCE)

# Rewrites the Verilog models' specify blocks from the committed typical Liberty
specify: $(SETUP)
	$(PYTHON) -m asdec.verilog --lib lib/asdec_typ_1p20V_25C.lib $(SLICES)
	$(PYTHON) -m asdec.verilog --lib lib/asdec_periphery_typ_1p20V_25C.lib $(PERIPHERY)

# Copies the rebuilt views over the committed ones
views: lef lib
	cp $(CELLS:%=build/lef/%.lef) lef/
	cp build/lib/*.lib lib/
	$(MAKE) --no-print-directory specify

# BENCHES
# Searches the bench inverter's pMOS width again; asdec.bench.paper keeps the result
inverter: $(SETUP)
	$(PYTHON) -m asdec.bench.inverter

# The comparison table from the last signoff runs of asdec.toml, periphery.toml and arrays.toml; it gates nothing
report: $(SETUP)
	$(PYTHON) -m asdec.report

pictures: tiles
	mkdir -p build/pictures
	for cell in $(CELLS); do $(PYTHON) -m asdec.picture build/gds/$$cell.gds build/pictures/$$cell.png; done

# CHECKS
check: $(SETUP)
	$(STAGE) validate $(MAKE) --no-print-directory validate
	$(STAGE) unit-tests $(MAKE) --no-print-directory test
	$(STAGE) extract-count $(MAKE) --no-print-directory count coupling
	$(STAGE) edge-margins $(MAKE) --no-print-directory margins
	$(STAGE) hand-checks $(MAKE) --no-print-directory handcheck
	SIGNOFF=$(SIGNOFF) scripts/signoff-all $(CONFIGS)
	$(STAGE) column-check $(MAKE) --no-print-directory column-check

validate:
	for file in $(CONFIGS) $(LIMITS); do $(SIGNOFF) validate $$file || exit 1; done

test: $(SETUP)
	$(PYTHON) -m pytest -q tests

extract: gds columns
	$(SIGNOFF) extract signoff/asdec.toml
	$(SIGNOFF) extract signoff/periphery.toml
	$(SIGNOFF) extract signoff/arrays.toml $(COLUMNS)

count: extract
	$(PYTHON) -m asdec.count --netlists build/extracted $(CELLS) $(COLUMNS)

coupling: extract
	$(PYTHON) -m asdec.coupling --netlists build/extracted --pending signoff/pending $(CELLS)

handcheck: extract
	$(PYTHON) -m asdec.bench.check_paper --netlists build/extracted
	$(PYTHON) -m asdec.bench.check_leakage --netlists build/extracted
	$(PYTHON) -m asdec.bench.check_capacitance --netlists build/extracted
	$(PYTHON) -m asdec.bench.check_swing --netlists build/extracted

# A second simulation of the columns' worst delay, which reads signoff's run of arrays.toml
column-check: extract
	$(PYTHON) -m asdec.bench.check_column --netlists build/extracted

margins: gds kit columns
	$(PYTHON) -m asdec.margins $(CELLS:%=build/gds/%.gds) $(KIT:%=build/gds/%.gds) $(COLUMNS:%=build/gds/%.gds)

clean:
	rm -rf build
