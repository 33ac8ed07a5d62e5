PYTHON ?= python3
LAYOUT_PYTHON ?= $(PYTHON_EXE)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
INPUT_FS ?= 0.5
SINE_HZ ?= 1000
JOBS ?= 2
TRIM_OFFSET_NA ?= 60
DRAWN := integrator1 trim_dac

# corners beyond the signed-off ones, each with its own temperature
CROSSINGS := ss_hot:85 ff_cold:-40 ff_cold_low_supply:-40 ss_low_passives:-40 ff_high_passives:85
CROSSING_BENCHES := bias trim dac comparator comparator_offset phases settling stability

.PHONY: sim test pytest layout extracted signoff stability settling noise supply offset timing pin-resistance flow \
	plots headroom crossings dout-timing operating-range run_offset_drift run_full_scale run_minus6dbfs compare_minus6dbfs decimator trim datasheet-plots clean

# signoff sim judges the bench's rows too, so the run counts as working when it printed its dc
# error, whatever the verdict
# the drawn cells are simulated from their extraction, so sim builds the layouts and extracts them first
sim: extracted | build
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || { echo "make sim: $(PYTHON) has no matplotlib for the plot; .ci/run installs it" >&2; exit 1; }
	@echo "make sim: whole modulator at tt, input $(INPUT_FS) FS, 160 periods, with the extracted $(DRAWN)"
	signoff sim signoff/elvasi.toml transfer --corner tt --at input_fs=$(INPUT_FS) --out build/sim > build/sim.log 2>&1 || true
	@cat build/sim.log
	@grep -q 'error_pct=' build/sim.log || { echo "make sim: the transfer run printed no error_pct" >&2; exit 1; }
	$(PYTHON) benches/plot_sim.py build/sim/spec/transfer/tt_input_fs_$(INPUT_FS) $(INPUT_FS) build/sim/transfer.png
	@echo "make sim: held memory currents and running bit mean in build/sim/transfer.png"

test: pytest layout extracted signoff

pytest:
	@echo "make pytest: measurement code and bench tests"
	$(PYTHON) -m pytest -q tests

layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/devices.py
	@test -n "$(LAYOUT_PYTHON)" || { echo "make layout: set PYTHON_EXE to a python with the klayout module" >&2; exit 1; }
	@mkdir -p build/gds
	@echo "make layout: $< writes $@"
	$(LAYOUT_PYTHON) $< $@

# Magic's netlists of the drawn cells, and the same with parallel fingers merged for the models
# configuration's benches
extracted: $(DRAWN:%=build/extracted/fingers/%.spice)

build/extracted/fingers/%.spice: build/gds/%.gds layout/merge_fingers.py
	@echo "make extracted: signoff extract of $*, then its fingers merged into $@"
	signoff extract signoff/$*.toml $*
	@# lvs does not see metal that joins nothing, so the extraction is searched for it
	$(PYTHON) layout/couplings.py build/extracted/$*.spice $* --floating
	$(PYTHON) layout/merge_fingers.py $* build/extracted/$*.spice $@

# committed pictures of the drawn cells, written from the built GDS
plots: layout
	@mkdir -p doc/img
	@for cell in $(DRAWN); do \
	  echo "make plots: doc/img/$$cell.png from build/gds/$$cell.gds"; \
	  $(LAYOUT_PYTHON) layout/snapshot.py build/gds/$$cell.gds doc/img/$$cell.png || exit 1; \
	done

signoff: layout extracted
	@for config in $(CONFIGS); do \
	  echo "make signoff: signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

stability settling noise supply offset: extracted
	@echo "make $@: one bench at tt"
	signoff sim signoff/elvasi.toml $(subst offset,offset_trim,$@) --corner tt

decimator:
	@echo "make decimator: every word of the decimator against the reference, and its reset test, in Icarus"
	signoff sim signoff/elvasi.toml decimator --corner tt

flow:
	@echo "make flow: decimator through the OpenROAD flow on sky130hd, 2 cores, then slack at the slow and fast corners and route violations"
	signoff sim signoff/elvasi.toml flow --corner tt

timing: extracted | build
	@echo "make timing: 10 periods of the whole modulator at tt, seconds per period"
	@signoff sim signoff/elvasi.toml transfer --corner tt --at input_fs=0.5 --at periods=10 > build/timing.log 2>&1; \
	  grep -o 'seconds_per_period=[0-9.e+-]*' build/timing.log || { cat build/timing.log; exit 1; }

pin-resistance: extracted
	@echo "make pin-resistance: 160 periods at +0.5 FS, tt, with 1 Mohm and with 1 Gohm source resistors"
	signoff sim signoff/elvasi.toml transfer --corner tt --at input_fs=0.5 --at source_ohm=1e6
	signoff sim signoff/elvasi.toml transfer --corner tt --at input_fs=0.5 --at source_ohm=1e9

# device figures need the schematic, since an extracted netlist renames its devices
headroom:
	@echo "make headroom: smallest Vds - Vdsat of the first integrator at the peak state (schematic)"
	signoff sim crossings/crossings.toml headroom --schematic --corner tt,ss_cold,ff_hot --at temp=-40,27,85 \
	  --out build/signoff/headroom
	@for pair in $(CROSSINGS); do \
	  corner=$${pair%%:*}; temp=$${pair##*:}; \
	  signoff sim crossings/crossings.toml headroom --schematic --corner $$corner --at temp=$$temp \
	    --out build/signoff/headroom-$$corner || exit 1; \
	done

# one corner a run, since each crossing has its own temperature; schematic, with the rows' own samples
crossings: layout
	@for pair in $(CROSSINGS); do \
	  corner=$${pair%%:*}; temp=$${pair##*:}; \
	  echo "make crossings: $(CROSSING_BENCHES) at $$corner, $$temp C"; \
	  signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --schematic --corner $$corner --at temp=$$temp -j $(JOBS) \
	    --out build/signoff/crossings-$$corner > build/signoff/crossings-$$corner.log 2>&1; \
	  grep '^row \|^Not a sign-off' build/signoff/crossings-$$corner.log || { cat build/signoff/crossings-$$corner.log; exit 1; }; \
	done
	$(MAKE) headroom

run_offset_drift:
	@echo "make run_offset_drift: offset of 8 samples at tt, at 27 C and at -40 C in one session each (schematic)"
	signoff sim signoff/elvasi.toml offset_trim --schematic --corner tt --samples 8 --at temp=-40 -j $(JOBS) --out build/runs/offset_drift
	$(PYTHON) benches/offset_drift.py build/runs/offset_drift/spec/offset_trim > build/runs/offset_drift/drift.txt
	@cat build/runs/offset_drift/drift.txt

# signoff sim judges the transfer rows too, at inputs that are not theirs, so these runs count as
# working when every case printed its figures
COMPARATOR_SHIFT_MV ?= -6.07

run_full_scale:
	@echo "make run_full_scale: whole modulator at +-0.9 FS DC, tt and ss_cold, 160 periods (schematic)"
	@mkdir -p build/runs
	-signoff sim signoff/elvasi.toml transfer --schematic --corner tt,ss_cold --at input_fs=-0.9,0.9 -j $(JOBS) \
	  --out build/runs/full_scale > build/runs/full_scale.log 2>&1
	@test $$(grep -c '^transfer .*int2_min_ua=' build/runs/full_scale.log) = 4 || { cat build/runs/full_scale.log; exit 1; }
	@grep '^transfer ' build/runs/full_scale.log
	@test -n "$(COMPARATOR_SHIFT_MV)" || { echo "make run_full_scale: set COMPARATOR_SHIFT_MV" >&2; exit 1; }
	@echo "make run_full_scale: the same at tt with the comparator's worst offset, $(COMPARATOR_SHIFT_MV) mV on one latch device"
	-signoff sim signoff/elvasi.toml transfer --schematic --corner tt --at input_fs=-0.9,0.9 --at comparator_shift_mv=$(COMPARATOR_SHIFT_MV) \
	  -j $(JOBS) --out build/runs/full_scale_offset > build/runs/full_scale_offset.log 2>&1
	@test $$(grep -c '^transfer .*int2_min_ua=' build/runs/full_scale_offset.log) = 2 || { cat build/runs/full_scale_offset.log; exit 1; }
	@grep '^transfer ' build/runs/full_scale_offset.log

# two signal periods take about 70 min on one thread, so the run goes through the crossings
# configuration, whose patience covers it
run_minus6dbfs:
	@echo "make run_minus6dbfs: whole modulator, -6 dBFS sine at $(SINE_HZ) Hz, tt, two signal periods (schematic)"
	@mkdir -p build/runs
	-signoff sim crossings/crossings.toml transfer --schematic --corner tt --at input_fs=0 --at sine_fs=0.5 --at sine_hz=$(SINE_HZ) \
	  --at periods=$$(( 2 * 1024000 / $(SINE_HZ) + 32 )) --out build/runs/minus6dbfs > build/runs/minus6dbfs.log 2>&1
	@grep '^transfer ' build/runs/minus6dbfs.log || { cat build/runs/minus6dbfs.log; exit 1; }
	@grep -h '^bit stream: ' build/runs/minus6dbfs/spec/transfer/*/command.log | cut -d' ' -f3 > build/runs/minus6dbfs/bits.txt
	@test -s build/runs/minus6dbfs/bits.txt || { echo "make run_minus6dbfs: no bit stream" >&2; exit 1; }
	@echo "make run_minus6dbfs: bit stream in build/runs/minus6dbfs/bits.txt, held currents in build/runs/minus6dbfs/spec/transfer/*/held.csv"

# the datasheet's timing, supply and operating-range figures, from benches that carry no row
dout-timing: extracted
	@echo "make dout-timing: vdda and vddd current and clk to dout at the pin, three corners at -40, 27 and 85 C"
	signoff sim crossings/crossings.toml supply dout_timing --corner tt,ss_cold,ff_hot --at temp=-40,27,85 -j $(JOBS) \
	  --out build/runs/dout_timing

operating-range: extracted
	@echo "make operating-range: dc transfer at tt at +-0.5 FS with iref at 9 and 11 uA and the clock at 0.9216 and 1.1264 MHz"
	signoff sim crossings/crossings.toml operating_range --corner tt --at iref_ua=9,11 --at clock_hz=0.9216e6,1.1264e6 \
	  --at input_fs=-0.5,0.5 -j $(JOBS) --out build/runs/operating_range

trim:
	@echo "make trim: tester procedure on the ideal model with an offset of $(TRIM_OFFSET_NA) nA at zero input"
	$(PYTHON) tester/trim.py --model --offset-na $(TRIM_OFFSET_NA)

# the model at the recorded run's input, with its blocks characterised on the schematic as that run was
compare_minus6dbfs:
	@echo "make compare_minus6dbfs: model parameters at tt (schematic), then the model against build/runs/minus6dbfs"
	@test -s build/runs/minus6dbfs/bits.txt || { echo "make compare_minus6dbfs: run make run_minus6dbfs first" >&2; exit 1; }
	signoff sim crossings/crossings.toml model_parameters --corner tt --schematic --out build/runs/minus6dbfs_parameters \
	  > build/runs/minus6dbfs_parameters.log 2>&1 || { cat build/runs/minus6dbfs_parameters.log; exit 1; }
	$(PYTHON) model/compare_recorded.py build/runs/minus6dbfs/spec/transfer/tt_input_fs_0.0_* \
	  build/runs/minus6dbfs_parameters/spec/model_parameters/tt/command.log 0.5 $(SINE_HZ) build/runs/minus6dbfs_model \
	  | tee build/runs/minus6dbfs_compare.txt

# the datasheet's plots from the model at tt and the extracted first integrator's settling run
datasheet-plots: layout extracted
	@echo "make datasheet-plots: model parameters and settling at tt, then doc/img from doc/plots.py"
	@mkdir -p build/doc
	signoff sim crossings/crossings.toml model_parameters --corner tt --out build/doc/parameters > build/doc/parameters.log 2>&1 \
	  || { cat build/doc/parameters.log; exit 1; }
	signoff sim signoff/elvasi.toml settling --corner tt --at temp=27 --out build/doc/settling > build/doc/settling.log 2>&1 \
	  || { cat build/doc/settling.log; exit 1; }
	$(PYTHON) doc/plots.py build/doc/parameters/spec/model_parameters/tt/command.log \
	  build/doc/settling/spec/settling/tt_temp_27.0

build:
	mkdir -p build

clean:
	rm -rf build
