# Asdec: `make` builds the library, `make check` judges what it built.

PYTHON ?= python3
SIGNOFF ?= signoff
STAGE := scripts/stage

SLICES := asdec_dec2to4_cmos asdec_dec2to4_cmos_inv asdec_dec2to4_lp asdec_dec2to4_hp \
	asdec_dec2to4_lpi asdec_dec2to4_hpi
KIT := kit_dec2to4_nor kit_dec2to4_nand
CONFIGS := signoff/asdec.toml signoff/arrays.toml
LIMITS := $(wildcard signoff/*.limits.toml)

.PHONY: all gds tiles kit pair-schematic lef lib specify reference views pictures inverter check validate test extract count coupling margins handcheck report clean

all: gds tiles lef kit lib

# LAYOUT
gds:
	$(PYTHON) -m asdec.build --out build/gds --devices build/devices $(SLICES)

tiles: gds
	$(PYTHON) -m asdec.tiles --gds build/gds $(SLICES)
	$(PYTHON) -m asdec.tiles --gds build/gds --pairs $(SLICES)

# Kit-cell equivalents of the slices, for comparison after extraction
kit:
	$(PYTHON) -m asdec.kit --out build/gds $(KIT)

# Rewrites the committed schematic of the pair tile from the slices' schematics and LEF
pair-schematic:
	$(PYTHON) -m asdec.tiles --pairs-schematic $(SLICES)

lef: gds
	$(PYTHON) -m asdec.lef --out build/lef $(SLICES:%=build/gds/%.gds)

# LIBERTY, on the netlists of signoff extract at the corners of the central slices' limits
lib: extract
	$(PYTHON) -m asdec.characterise --limits signoff/asdec.limits.toml --out build/lib $(SLICES)

# Our method on sg13g2_inv_1 and sg13g2_nor2_1 against the kit's typical tables; it gates nothing
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
reference: gds
	$(SIGNOFF) extract signoff/asdec.toml sg13g2_inv_1 sg13g2_nor2_1
	$(PYTHON) -m asdec.characterise.reference --kit-lib $(KIT_LIB) --netlists build/extracted \
		--work build/reference sg13g2_inv_1 sg13g2_nor2_1

# Rewrites the Verilog models' specify blocks from the committed typical Liberty
specify:
	$(PYTHON) -m asdec.verilog --lib lib/asdec_typ_1p20V_25C.lib $(SLICES)

# Copies the rebuilt views over the committed ones
views: lef lib
	cp $(SLICES:%=build/lef/%.lef) lef/
	cp build/lib/*.lib lib/
	$(MAKE) --no-print-directory specify

# BENCHES
# Searches the bench inverter's pMOS width again; asdec.bench.paper keeps the result
inverter:
	$(PYTHON) -m asdec.bench.inverter

# The comparison table from the last signoff runs of asdec.toml and arrays.toml; it gates nothing
report:
	$(PYTHON) -m asdec.report

pictures: tiles
	mkdir -p build/pictures
	for cell in $(SLICES); do $(PYTHON) -m asdec.picture build/gds/$$cell.gds build/pictures/$$cell.png; done

# CHECKS
check:
	$(STAGE) validate $(MAKE) --no-print-directory validate
	$(STAGE) unit-tests $(MAKE) --no-print-directory test
	$(STAGE) extract-count $(MAKE) --no-print-directory count coupling
	$(STAGE) edge-margins $(MAKE) --no-print-directory margins
	$(STAGE) hand-checks $(MAKE) --no-print-directory handcheck
	SIGNOFF=$(SIGNOFF) scripts/signoff-all $(CONFIGS)

validate:
	for file in $(CONFIGS) $(LIMITS); do $(SIGNOFF) validate $$file || exit 1; done

test:
	$(PYTHON) -m pytest -q tests

extract: gds
	$(SIGNOFF) extract signoff/asdec.toml

count: extract
	$(PYTHON) -m asdec.count --netlists build/extracted $(SLICES)

coupling: extract
	$(PYTHON) -m asdec.coupling --netlists build/extracted --pending signoff/pending $(SLICES)

handcheck: extract
	$(PYTHON) -m asdec.bench.check_paper --netlists build/extracted
	$(PYTHON) -m asdec.bench.check_leakage --netlists build/extracted

margins: gds kit
	$(PYTHON) -m asdec.margins $(SLICES:%=build/gds/%.gds) $(KIT:%=build/gds/%.gds)

clean:
	rm -rf build
