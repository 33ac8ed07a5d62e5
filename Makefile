PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
INPUT_FS ?= 0.5

.PHONY: sim test pytest signoff stability settling noise supply offset timing pin-resistance clean

sim:
	@echo "make sim: whole modulator at tt, input $(INPUT_FS) FS, 160 periods (schematic)"
	signoff sim signoff/elvasi.toml transfer --corner tt --at input_fs=$(INPUT_FS)

test: pytest signoff

pytest:
	@echo "make pytest: measurement code and bench tests"
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
	  echo "make signoff: signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

stability settling noise supply offset:
	@echo "make $@: one bench at tt (schematic)"
	signoff sim signoff/elvasi.toml $(subst offset,offset_trim,$@) --corner tt

timing: | build
	@echo "make timing: 10 periods of the whole modulator at tt, seconds per period (schematic)"
	@signoff sim signoff/elvasi.toml transfer --corner tt --at input_fs=0.5 --at periods=10 > build/timing.log 2>&1; \
	  grep -o 'seconds_per_period=[0-9.e+-]*' build/timing.log || { cat build/timing.log; exit 1; }

pin-resistance:
	@echo "make pin-resistance: 160 periods at +0.5 FS, tt, with 1 Mohm and with 1 Gohm source resistors (schematic)"
	signoff sim signoff/elvasi.toml transfer --corner tt --at input_fs=0.5 --at source_ohm=1e6
	signoff sim signoff/elvasi.toml transfer --corner tt --at input_fs=0.5 --at source_ohm=1e9

build:
	mkdir -p build

clean:
	rm -rf build
