PYTHON ?= python3
CASES := tests/cases/primitives.toml

.PHONY: all layout signoff test lock clean

all: signoff

layout:
	$(PYTHON) -m arrangelib.build $(CASES) --out build

signoff: layout
	signoff run signoff/vfc.toml

test: layout
	$(PYTHON) -m pytest -q tests
	signoff run signoff/vfc.toml

# the lock is copied aside from the shared folder; CI compares it through signoff and never names it
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
