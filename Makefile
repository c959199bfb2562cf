CONFIG := signoff/griplight.toml
REVIEW := review/review.toml
BENCH ?= channel
CORNER ?= tt
PYTHON ?= python3
SETUP := build/.setup
JOBS ?= 2
CHANNEL_RUN := build/signoff/channel-tt
CHANNEL_SIM := signoff sim $(CONFIG) channel --corner tt --samples 0 --out $(CHANNEL_RUN)
PEAK_CURRENT ?= 1u
VAGC ?= 0.585
AMPLITUDE ?= 200n
MODEL_RUN := build/signoff/model-tt
MODEL_TABLES := $(MODEL_RUN)/spec/model/tt
MODEL_SIM := signoff sim $(CONFIG) model --corner tt --out $(MODEL_RUN)
MODEL_DONE := $(MODEL_TABLES)/model_parameters.json
RECORDS := build/records
RECORD_NAMES := agc_transfer linearity distortion
CROSSINGS := slow_cold fast_hot_low ss_bcs ff_wcs
CROSSING_BENCHES := startup tia_ac tia_loop bottom_loop track_loop clamp_loop review_postamp_dc \
	review_buffer_gain review_integrator

# Drawn blocks; defined before the rules that name their GDS, since make expands prerequisites as it reads
DRAWN := tia_core output_buffer postamp
DRAWN_GDS := $(foreach block,$(DRAWN),build/gds/$(block).gds)

KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

.DELETE_ON_ERROR:

.PHONY: channel test bench signoff layout layout-picture review review-step review-large-signal \
	review-trim-switch review-postamp review-buffer review-trim-70c review-agc-mid review-loop \
	review-integrator review-crossings review-channel-skew review-noise review-agc-point review-distortion \
	review-linearity review-brownout review-release record-agc-transfer record-linearity record-distortion records records-plot datasheet

# SET-UP
$(SETUP): requirements.txt
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	mkdir -p build && touch $@

# MAIN BENCH AND TESTS
# The mismatch samples are left to the sign-off, where they take 16 min of CPU.
channel: $(SETUP) $(DRAWN_GDS)
	$(CHANNEL_SIM)
	mkdir -p build/plots
	$(PYTHON) -m griplight.plots channel $(CHANNEL_RUN)/spec/channel/tt --out build/plots/channel_tt.png \
		--command "$(CHANNEL_SIM)"

# tests/test_layout.py reads the drawn blocks.
test: $(SETUP) $(DRAWN_GDS)
	$(PYTHON) -m pytest -q tests

# DRAWN BLOCKS
# layout/run.sh gives each KLayout run its own temporary directory and fails on an error in its log.
# A fault's build draws only the block that it patches (make layout-BLOCK).

build/gds/%.gds: layout/%.py layout/draw.py layout/run.sh
	rm -f $@
	mkdir -p build/gds
	@layout/run.sh layout/$*.py build/log/$*_layout.log

layout:
	rm -f $(DRAWN_GDS)
	$(MAKE) $(DRAWN_GDS)

layout-%:
	rm -f build/gds/$*.gds
	$(MAKE) build/gds/$*.gds

layout-picture: layout
	BLOCKS="$(DRAWN)" layout/run.sh layout/picture.py build/log/layout_picture.log

# ONE BENCH AT ONE CORNER, AND THE WHOLE SIGN-OFF
bench: $(SETUP) $(DRAWN_GDS)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: $(SETUP) $(DRAWN_GDS)
	signoff run $(CONFIG)

# REVIEW RUNS OUTSIDE CI
review: review-step review-large-signal review-trim-switch review-postamp review-buffer \
	review-trim-70c review-agc-mid review-loop review-integrator review-noise review-agc-point \
	review-distortion review-linearity

review-step: $(SETUP) $(DRAWN_GDS)
	signoff sim $(REVIEW) step --corner slow_cold
	signoff sim $(REVIEW) step --corner fast_hot_low

review-large-signal: $(SETUP) $(DRAWN_GDS)
	signoff sim $(REVIEW) review_tia_large_signal --corner slow_cold

review-trim-switch: $(SETUP) $(DRAWN_GDS)
	signoff sim $(REVIEW) review_trim_switch --corner slow_cold

review-postamp: $(SETUP) $(DRAWN_GDS)
	for corner in tt slow_cold fast_hot; do signoff sim $(REVIEW) review_postamp_dc --corner $$corner || exit 1; done

review-buffer: $(SETUP) $(DRAWN_GDS)
	for corner in tt slow_cold fast_hot; do signoff sim $(REVIEW) review_buffer_gain --corner $$corner || exit 1; done

review-trim-70c: $(SETUP) $(DRAWN_GDS)
	signoff sim $(REVIEW) tia_ac --corner tt_hot

review-agc-mid: $(SETUP) $(DRAWN_GDS)
	signoff sim $(REVIEW) agc_mid --corner fast_cold_low

# A fall of light where the loop gain from pulse to pulse is highest.
review-release: $(SETUP) $(DRAWN_GDS)
	signoff sim $(REVIEW) step_down --corner fast_cold_low --samples 0

# The channel through a dip of the supply to 0.6 V and to 0 V.
review-brownout: $(SETUP) $(DRAWN_GDS)
	for corner in tt slow_cold fast_hot; do signoff sim $(REVIEW) brownout --corner $$corner --samples 0 || exit 1; done

review-loop: $(SETUP) $(DRAWN_GDS)
	signoff sim $(REVIEW) tia_loop --corner fast_cold_high

# The schematic keeps the device names; the extraction splits Rf into its unit bars.
review-noise: $(SETUP) $(DRAWN_GDS)
	for corner in tt slow_cold fast_hot; do signoff sim $(REVIEW) review_noise_sources --corner $$corner --schematic || exit 1; done

review-integrator: $(SETUP) $(DRAWN_GDS)
	for corner in tt slow_cold fast_hot fast_cold_low; do signoff sim $(REVIEW) review_integrator --corner $$corner || exit 1; done

# CROSSINGS OF THE SPECIFICATION'S RANGES
# Every bench runs at every crossing even after a failure, so the record is complete; the target
# fails at the end if any run did.
review-crossings: $(SETUP) $(DRAWN_GDS)
	status=0; for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
		signoff sim $(REVIEW) $$bench --corner $$corner -j $(JOBS) || status=1; done; done; exit $$status

# Nominal runs only: the mismatch rows are judged at their own corners in the sign-off.
review-channel-skew: $(SETUP) $(DRAWN_GDS)
	status=0; for corner in ss_bcs ff_wcs; do \
		signoff sim $(REVIEW) channel --corner $$corner --samples 0 -j $(JOBS) || status=1; done; exit $$status

# ONE POINT OF EACH MODEL RECORD
# VAGC defaults to 0.585 V, the mean of v(xchan.vagc) over the period of pulse 60 in the nominal
# channel run at tt on commit d6dc762, where the loop holds 400 nA pulses. The folder names carry
# the current and the amplitude because signoff empties the folder it writes to.
review-agc-point: $(SETUP) $(DRAWN_GDS)
	signoff sim $(REVIEW) review_agc_point --corner tt --at ipk=$(PEAK_CURRENT) \
		--out build/signoff/review-agc-point-$(PEAK_CURRENT)

review-distortion: $(SETUP) $(DRAWN_GDS)
	signoff sim $(REVIEW) review_distortion --corner tt --at vagc=$(VAGC) --at amplitude=$(AMPLITUDE) \
		--out build/signoff/review-distortion-$(AMPLITUDE)

review-linearity: $(SETUP) $(DRAWN_GDS)
	signoff sim $(REVIEW) review_linearity --corner tt --at vagc=$(VAGC) --out build/signoff/review-linearity

# MODEL RECORDS OUTSIDE CI
# One model run at tt feeds every record. The bench writes model_parameters.json only after all its
# fits, so the file stands for a finished run.
$(MODEL_DONE): $(SETUP) $(DRAWN_GDS) $(CONFIG) $(wildcard cells/*.sp) $(wildcard benches/model_*.sp) \
	$(wildcard benches/*.inc) griplight/model.py griplight/model_bench.py
	$(MODEL_SIM)

# Each record keeps its output and exit status in build/records/NAME.log, failures included.
RECORD = $(PYTHON) -m griplight.records $$name $(MODEL_TABLES) --out $(RECORDS)/$$name.csv \
	>$(RECORDS)/$$name.log 2>&1; code=$$?; cat $(RECORDS)/$$name.log; echo "exit $$code" >>$(RECORDS)/$$name.log

record-agc-transfer: $(MODEL_DONE)
	mkdir -p $(RECORDS)
	name=agc_transfer; $(RECORD); exit $$code

record-linearity: $(MODEL_DONE)
	mkdir -p $(RECORDS)
	name=linearity; $(RECORD); exit $$code

record-distortion: $(MODEL_DONE)
	mkdir -p $(RECORDS)
	name=distortion; $(RECORD); exit $$code

records: $(MODEL_DONE)
	mkdir -p $(RECORDS)
	status=0; for name in $(RECORD_NAMES); do $(RECORD); [ $$code -eq 0 ] || status=1; done; exit $$status

records-plot: record-agc-transfer
	$(PYTHON) -m griplight.plots agc_transfer tt=$(RECORDS)/agc_transfer.csv --out doc/agc_transfer.png \
		--command "$(MODEL_SIM); python3 -m griplight.records agc_transfer $(MODEL_TABLES)"

# DATASHEET
# The plots and the results table come from the whole sign-off run in build/signoff/griplight, so
# `make signoff` runs first; RUN names that run on every plot and in the table.
SIGNOFF_RUN := build/signoff/griplight
RUN ?= signoff run signoff/griplight.toml
MODEL_RUNS := $(foreach corner,tt slow_cold fast_hot,$(corner)=$(SIGNOFF_RUN)/spec/model/$(corner))

datasheet: $(SETUP) records-plot
	test -f $(SIGNOFF_RUN)/spec/values.csv || { echo "datasheet: no sign-off run in $(SIGNOFF_RUN)" >&2; exit 1; }
	$(PYTHON) -m griplight.plots channel $(SIGNOFF_RUN)/spec/channel/tt --out doc/channel_tt.png --command "$(RUN)"
	$(PYTHON) -m griplight.plots zt $(MODEL_RUNS) --out doc/zt.png --command "$(RUN)"
	$(PYTHON) -m griplight.plots noise $(MODEL_RUNS) --out doc/noise.png --command "$(RUN)"
	$(PYTHON) -m griplight.datasheet $(SIGNOFF_RUN) "$(RUN)"
