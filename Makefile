CORNER ?= tt
SAMPLE ?= 1
PYTHON ?= python3
CONFIG = signoff/ragsum.toml

.PHONY: sim trim model layout datasheet test signoff lock

sim:
	mkdir -p build
	RAGSUM_INPUT=sine RAGSUM_BITSTREAM=$(CURDIR)/build/bitstream_$(CORNER).txt \
		signoff sim $(CONFIG) modulator --corner $(CORNER)
	@echo "bitstream in build/bitstream_$(CORNER).txt"

trim:
	signoff sim $(CONFIG) trim --corner tt --samples $(SAMPLE)

model:
	@echo "make model: the real-number model is not built yet" >&2; exit 1

layout:
	@echo "make layout: the drawn ota1 is not built yet" >&2; exit 1

datasheet:
	@echo "make datasheet: the datasheet is not built yet" >&2; exit 1

test:
	$(PYTHON) -m pytest -q

signoff:
	signoff run $(CONFIG)

lock:
	rsync -rl --exclude pending ../shared/lock/ .
