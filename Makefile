PYTHON ?= python3
CASES := tests/cases/primitives.toml

# numpy's fits run in one thread, as every simulation does, so that the core budget holds
export OPENBLAS_NUM_THREADS := 1

.PHONY: all layout blocks probes ring values sizing fixture convergence signoff test lock clean

all: signoff

layout:
	$(PYTHON) -m arrangelib.build $(CASES) --out build

# each block's subcircuit, written from its instance-and-net table in arrangelib/blocks
blocks:
	$(PYTHON) -m arrangelib.blocks --out build
	$(PYTHON) -m arrangelib.blocks.headroom benches/operating_point.sp --check

# the operating-point bench's probes, written afresh after a block table changes
probes:
	$(PYTHON) -m arrangelib.blocks.headroom benches/operating_point.sp

# every swept cell whose generator carries its own ring, each checked in its own GDS
ring: layout
	@cells="$$($(PYTHON) -m arrangelib.build $(CASES) --sensitive)" || exit 1; \
	if [ -z "$$cells" ]; then echo "ring: no sensitive cell in $(CASES)"; exit 1; fi; \
	status=0; \
	for cell in $$cells; do $(PYTHON) -m arrangelib.checks.ring build/gds/$$cell.gds $$cell || status=1; done; \
	exit $$status

# each swept capacitor and resistor array by hand from the model cards, against a tt simulation
values: layout
	$(PYTHON) -m arrangelib.checks.values $(CASES) --out build

# table 3.1 reproduced from equation (2), then the operating point sized and written to sized.toml
sizing:
	$(PYTHON) -m arrangelib.sizing

# table 3.1 of the reference paper, as printed, into the committed fixture that tests and CI read;
# REFERENCE names the plain-text copy of the paper in the shared folder
fixture:
	@[ -n "$(REFERENCE)" ] || { echo "fixture: name the paper's plain-text copy with REFERENCE=FILE" >&2; exit 2; }
	$(PYTHON) -m arrangelib.sizing.table "$(REFERENCE)" tests/fixtures/table_3_1.csv

# the transfer bench's steps under each solver setting against a fine reference, outside CI; JOBS runs at once
JOBS ?= 4
convergence: layout blocks
	$(PYTHON) benches/convergence.py --jobs $(JOBS)

signoff: layout blocks
	signoff run signoff/vfc.toml

test: layout blocks
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory ring
	$(MAKE) --no-print-directory values
	signoff run signoff/vfc.toml

# the lock is copied aside from the shared folder; CI compares it through signoff and never names it
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
