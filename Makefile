PYTHON ?= python3
CORNER ?= tt
BENCHES := dc ac noise loop tran startup

.PHONY: test sim signoff ratio noise-parts trade clean

test:
	$(PYTHON) -m pytest -q tests

sim:
	set -e; for bench in $(BENCHES); do \
		signoff sim signoff/okeba.toml $$bench --corner $(CORNER) --samples 0; \
	done

signoff:
	signoff run signoff/okeba.toml

ratio:
	$(PYTHON) design/inverter_ratio.py > doc/inverter_ratio.md.tmp && mv doc/inverter_ratio.md.tmp doc/inverter_ratio.md
	$(PYTHON) design/inverter_trip.py > doc/inverter_trip.md.tmp && mv doc/inverter_trip.md.tmp doc/inverter_trip.md

noise-parts:
	{ $(PYTHON) design/noise_parts.py ss_cold --header && echo && \
	  $(PYTHON) design/noise_parts.py ff_hot; } > doc/noise_parts.md.tmp
	mv doc/noise_parts.md.tmp doc/noise_parts.md

trade:
	$(PYTHON) design/trade_study.py > doc/trade_study.md.tmp && mv doc/trade_study.md.tmp doc/trade_study.md

clean:
	rm -rf build
