PYTHON ?= python3
CORNER ?= tt
BENCHES := dc ac noise loop tran startup

.PHONY: test sim signoff ratio clean

test:
	$(PYTHON) -m pytest -q tests

sim:
	set -e; for bench in $(BENCHES); do \
		signoff sim signoff/okeba.toml $$bench --corner $(CORNER) --samples 0; \
	done

signoff:
	signoff run signoff/okeba.toml

ratio:
	$(PYTHON) design/inverter_ratio.py > doc/inverter_ratio.md.new

clean:
	rm -rf build
