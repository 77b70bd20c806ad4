PYTHON   ?= python3
VENV     := .venv
PY       := $(VENV)/bin/python
PATLO    := $(PY) -m patlo.cli
SIGNOFF  ?= signoff
CONFIG   := signoff/ldo.toml
GDS_DIR  := build/gds

# The tile cells; their commands are also the headers of cells/*.spice.
PAIR_CMD  := tile pair --dev sg13_hv_nmos --w 4 --l 1 --units 8 --pattern ABBA/BAAB --dummies 1 --ring ptap
ARRAY_CMD := tile array --dev rhigh --units 12 --pattern ABBBBA --dummies 2
# 1:4 mirrors, the error amplifier's loads and sinks to come (architecture section 3)
MIRROR_P_CMD := tile mirror --name mirror_p --dev sg13_hv_pmos --w 2 --l 2 --ratio 1:4 --dummies 1 --ring ntap
MIRROR_N_CMD := tile mirror --name mirror_n --dev sg13_hv_nmos --w 2 --l 2 --ratio 1:4 --dummies 1 --ring ptap
# the LDO's cells, tiled from its design point: ea and bias are groups of arrays side by side,
# vg_filter and miller_divider stacks of MIM plates over resistor strips (patlo/ldo/design.py)
PARTS := pass_array follower vg_discharge vg_filter miller_divider bias_r bias ea
CELLS := pair array mirror_p mirror_n $(PARTS) ldo
RING_CELLS := $(CELLS)
# The LDO's design point; `patlo build ldo` writes cells/ldo.spice and cells/ldo_nofollower.spice.
LDO_SPEC := specs/ldo_ssr.yaml
# the undershoot attempt that make attempt measures
ATTEMPT ?= specs/ldo_ssr_cascode.yaml
# the three undershoot attempts, each with its dip model beside the step bench in make analyse
ATTEMPTS := specs/ldo_ssr_cascode.yaml specs/ldo_ssr_detector.yaml specs/ldo_ssr_adaptive.yaml

.PHONY: all test venv gds sweep views views-ldo check-rings check-mim check-rules passives unit analyse analyse-tt attempt crossings signoff pending bench-tiler bench-rules probe-tiles drc lvs pex sim corners mc ldo release clean

all: venv gds signoff

test: venv gds sweep check-rings check-mim unit analyse-tt signoff check-rules passives pending

venv: $(VENV)/.stamp

$(VENV)/.stamp: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -e '.[test]'
	touch $@

# GDS is built, never committed (DR-10); the SPICE written beside it goes to build/cells so that
# the committed views in cells/ change only through `make views`.
gds: venv
	$(PATLO) $(PAIR_CMD) --gds-dir $(GDS_DIR) --spice-dir build/cells
	$(PATLO) $(ARRAY_CMD) --gds-dir $(GDS_DIR) --spice-dir build/cells
	$(PATLO) $(MIRROR_P_CMD) --gds-dir $(GDS_DIR) --spice-dir build/cells
	$(PATLO) $(MIRROR_N_CMD) --gds-dir $(GDS_DIR) --spice-dir build/cells
	for p in $(PARTS); do $(PATLO) build part --spec $(LDO_SPEC) --part $$p --gds-dir $(GDS_DIR) --spice-dir build/cells || exit 1; done
	$(PATLO) build ldo --spec $(LDO_SPEC) --layout --gds-dir $(GDS_DIR) --spice-dir build/cells
	$(PY) -m patlo.ldo.area --gds-dir $(GDS_DIR) --spec $(LDO_SPEC) --layout

# the cases of tests/cases/sweep.txt tiled into build/sweep, the clean ones through DRC and LVS
# the summary is printed whatever signoff's verdict, and signoff's exit code is kept
sweep: venv
	$(PY) -m patlo.sweep tests/cases/sweep.txt --out build/sweep --pending signoff/pending
	$(SIGNOFF) run signoff/sweep.toml --only drc,lvs; rc=$$?; \
	$(PY) -m patlo.sweep summary --out build/sweep --report build/signoff/sweep/report.json \
	|| { [ $$rc -ne 0 ] || rc=1; }; exit $$rc

views: venv
	$(PATLO) $(PAIR_CMD) --gds-dir $(GDS_DIR) --spice-dir cells
	$(PATLO) $(ARRAY_CMD) --gds-dir $(GDS_DIR) --spice-dir cells
	$(PATLO) $(MIRROR_P_CMD) --gds-dir $(GDS_DIR) --spice-dir cells
	$(PATLO) $(MIRROR_N_CMD) --gds-dir $(GDS_DIR) --spice-dir cells
	for p in $(PARTS); do $(PATLO) build part --spec $(LDO_SPEC) --part $$p --gds-dir $(GDS_DIR) --spice-dir cells || exit 1; done
	$(MAKE) views-ldo

views-ldo: venv
	$(PATLO) build ldo --spec $(LDO_SPEC)

# Each ring of each tile cell is a closed tap loop on its net round its devices.
check-rings: venv
	for c in $(RING_CELLS); do $(PATLO) check rings $(GDS_DIR)/$$c.gds --cell $$c || exit 1; done

# MIM per chip (MIM.gR): the LDO as drawn and as the sum of its cells, and every
# tile cell of make gds and make sweep as a chip of its own
check-mim: venv
	$(PATLO) check mim $(PARTS:%=$(GDS_DIR)/%.gds)
	$(PATLO) check mim $(GDS_DIR)/ldo.gds
	$(PATLO) check mim --each $(CELLS:%=$(GDS_DIR)/%.gds) build/sweep/*.gds

# LU.b and the space beside wide metal measured on every tile cell of make gds and make sweep,
# beside the kit deck's verdict from the last signoff run of each
check-rules: venv
	$(PY) -m patlo.rules $(CELLS:%=$(GDS_DIR)/%.gds) --sweep build/sweep --pending signoff/pending \
	  --report build/signoff/ldo/report.json --report build/signoff/sweep/report.json

unit: venv
	$(PY) -m pytest -q -p no:cacheprovider tests

# the filter, Miller and divider cells' extracted values beside hand values from the kit's
# sheet and area figures, and the filter's corner beside the analysis; after make signoff
passives: venv
	$(PY) -m patlo.ldo.passives --netlists build/signoff/ldo/netlists --spec $(LDO_SPEC) \
	  --analysis doc/runs/analyse-ldo.txt

# Hand analysis beside ngspice (doc/analysis.md): every corner, or tt alone in make test.
analyse: venv
	$(PATLO) analyse ldo --spec $(LDO_SPEC) $(ATTEMPTS:%=--attempt %)

analyse-tt: venv
	$(PATLO) analyse ldo --spec $(LDO_SPEC) --corner tt $(ATTEMPTS:%=--attempt %)

signoff:
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "== signoff/pending: what is not met or not built yet"
	@cat signoff/pending

# an undershoot attempt on the schematic beside the design point: every bench at the seven
# corners with the 40 mismatch samples, and the two schematic faults at each corner; not in CI
attempt: venv
	rm -rf build/attempt
	$(PY) -m patlo.ldo.attempt --spec $(ATTEMPT) --base $(LDO_SPEC) --out build/attempt \
	  > doc/runs/attempt-$(notdir $(basename $(ATTEMPT))).txt.new; \
	rc=$$?; mv doc/runs/attempt-$(notdir $(basename $(ATTEMPT))).txt.new doc/runs/attempt-$(notdir $(basename $(ATTEMPT))).txt; exit $$rc

# op and startup at the corner crossings outside the seven corners; a study, not in CI
# the table is kept whatever the verdict, and a miss or a failed run still fails the target
crossings: venv
	$(PY) -m patlo.ldo.crossings --spec $(LDO_SPEC) > doc/runs/crossings.txt.new; \
	rc=$$?; mv doc/runs/crossings.txt.new doc/runs/crossings.txt; exit $$rc

# time per unit to tile 256, 1,024 and 4,096 units (doc/ci-time.md); a benchmark, not a test
bench-tiler: venv
	$(PY) tests/bench_tiler.py

# time per unit of patlo check rules on the same arrays; a benchmark, not a test
bench-rules: venv
	$(PY) tests/bench_rules.py

# random tiles judged by signoff's drc and lvs; a score, not a gate, and not in CI
probe-tiles: venv
	$(PY) tests/probe_tiles.py --seed 1 --count 150 > doc/runs/probe-tiles.txt.new; \
	rc=$$?; mv doc/runs/probe-tiles.txt.new doc/runs/probe-tiles.txt; cat doc/runs/probe-tiles.txt; exit $$rc

# one part of the sign-off on the LDO and its cells, each from a fresh make gds
drc lvs pex: gds
	$(SIGNOFF) run $(CONFIG) --only $@

# every bench once at tt on the extracted LDO, all that it prints; every row at the seven corners
BENCHES := op lstb psrr psrr_tran linereg loadreg step startup noise
sim: gds
	for b in $(BENCHES); do $(SIGNOFF) sim $(CONFIG) $$b --corner tt || exit 1; done

corners: gds
	$(SIGNOFF) run $(CONFIG) --only spec

# Not built yet: each stands in signoff/pending as patlo:make:TARGET.
mc ldo release:
	@echo "make $@: not built yet; see signoff/pending (patlo:make:$@)" >&2; exit 1

clean:
	rm -rf build
