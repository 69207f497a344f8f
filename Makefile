# donut-sar: 10-bit 80 kS/s differential SAR ADC macro on SKY130

PYTHON   ?= python3
CONFIG   := signoff/donut_sar.toml
SIM      := signoff sim $(CONFIG)
CORNERS  := typical,slow,fast,fast_low
CROSSINGS := slow_high_supply,fast_nominal_supply,slow_passives_low,fast_passives_high
SEED     ?= 3
JOBS     ?= 8

COMPARATOR_BENCHES := cmp_noise cmp_offset cmp_energy cmp_delay
BLOCK_BENCHES      := sampler_ron sampler_hold dacdrv_settle
CROSSING_BENCHES   := $(BLOCK_BENCHES) cmp_delay

.PHONY: all setup build sim corners crossings mc blocks tester test plot signoff \
        layout model sndr static static_fast datasheet energy_split logic flow clean

all: build

# SET-UP
setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# BUILD
build: circuits/cdac.spice build/rtl/sar_ctrl.vvp build/flow/sar_ctrl.v build/gds/comparator.gds \
       build/gds/cdac.gds build/gds/sampler.gds

circuits/cdac.spice: circuits/make_cdac.py
	$(PYTHON) $<

build/rtl/sar_ctrl.vvp: rtl/sar_ctrl.sv rtl/sar_ctrl_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# BENCHES
sim: setup build
	$(SIM) adc --corner typical -j $(JOBS)

corners: setup build
	$(SIM) adc $(COMPARATOR_BENCHES) cmp_wave $(BLOCK_BENCHES) --corner $(CORNERS) --samples 0 -j $(JOBS)

mc: setup build
	$(SIM) cmp_offset --corner typical --samples 40 -j $(JOBS)
	$(SIM) testmode --corner typical --samples 2 -j $(JOBS)
	signoff sim benches/ranges.toml adc --corner typical --samples 3 -j $(JOBS) --out build/mc/adc

# Each block's shortest bench at the locked corners and at the crossings of the ranges outside
# them; doc/crossings.md also takes the mismatch runs of adc from make mc. A bench run that fails
# goes on to the table as a miss, so the sweeps carry on past it.
crossings: setup build
	-$(SIM) $(CROSSING_BENCHES) --corner $(CORNERS) -j $(JOBS) --out build/crossings/corners
	-signoff sim benches/ranges.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) -j $(JOBS) \
	  --out build/crossings/crossings
	$(PYTHON) scripts/crossings_table.py build/crossings/corners build/crossings/crossings \
	  build/mc/adc doc/crossings.md

# The model's residue against the whole macro's in the same DAC state, outside CI
static: setup build
	signoff sim benches/ranges.toml static --corner typical --out build/static

static_fast: setup build
	signoff sim benches/ranges.toml static --corner fast --out build/static_fast

blocks: setup
	$(SIM) $(BLOCK_BENCHES) cmp_delay --corner $(CORNERS) -j $(JOBS)

tester: setup build
	$(SIM) testmode --corner typical --samples 2 --seed $(SEED) -j 2

plot: setup
	$(SIM) cmp_wave --corner typical
	$(PYTHON) scripts/plot_preamp.py build/signoff/donut_sar.sim.cmp_wave/spec/cmp_wave/typical/preamp.txt doc/preamp_nodes.png
	$(MAKE) layout
	$(PYTHON) scripts/plot_layout.py build/gds/comparator.gds doc/comparator_layout.png
	$(PYTHON) scripts/plot_layout.py build/gds/cdac.gds doc/cdac_layout.png
	$(PYTHON) scripts/plot_layout.py build/gds/sampler.gds doc/sampler_layout.png

# TESTS
test: setup build
	$(PYTHON) -m pytest -q tests

signoff: setup build
	signoff run $(CONFIG)

# LAYOUT
# Every bench of signoff/donut_sar.toml simulates the extracted comparator, arrays and sampler, so
# build draws them too. make layout always draws every block again, as the layout faults' builds need.
build/gds/comparator.gds: layout/comparator.py layout/draw.py
	$(PYTHON) layout/comparator.py $@

build/gds/cdac.gds: layout/cdac.py layout/draw.py
	$(PYTHON) layout/cdac.py $@

build/gds/sampler.gds: layout/sampler.py layout/draw.py
	$(PYTHON) layout/sampler.py $@

layout: setup
	$(PYTHON) layout/comparator.py build/gds/comparator.gds
	$(PYTHON) layout/cdac.py build/gds/cdac.gds
	$(PYTHON) layout/sampler.py build/gds/sampler.gds

# MODEL
model: setup build
	$(PYTHON) -m pytest -q tests/test_model.py

# The 20 draws at the slow and typical corners, then the slow corner with the comparator noise at
# its row, which signoff does not run.
sndr: setup build
	$(SIM) sndr --corner slow,typical -j 2
	signoff sim benches/ranges.toml sndr_noise_row --corner slow --out build/sndr_noise_row

# LOGIC
logic:
	$(PYTHON) -m benches.logic build/logic

# FLOW
# The routed netlist and its parasitics (nominal, max and min RC) land at fixed paths.
FLOW_PRODUCTS := build/flow/sar_ctrl.v build/flow/sar_ctrl.spef build/flow/sar_ctrl_max.spef \
                 build/flow/sar_ctrl_min.spef

$(FLOW_PRODUCTS) &: rtl/sar_ctrl.sv flow/config.mk flow/constraint.sdc flow/run.sh
	flow/run.sh build/flow

flow:
	flow/run.sh build/flow

# DATASHEET
# RUN is the folder of a whole sign-off run. The comparator's own run is read from beside it.
RUN ?= build/signoff/donut_sar

datasheet: setup
	@test -f $(RUN)/spec/values.csv || { echo "make datasheet: no sign-off run in $(RUN)" \
	  "(make signoff, or RUN=FOLDER)" >&2; exit 1; }
	$(PYTHON) scripts/plot_transfer.py $(RUN) typical doc/adc_transfer.png
	$(PYTHON) scripts/plot_spectrum.py $(RUN) slow doc/sndr_spectrum.png
	$(PYTHON) scripts/datasheet.py $(RUN) doc/datasheet.md

# ENERGY BY DEVICE GROUP
# cmp_energy's worst decision at typical split by device group, on the extracted comparator of a
# run folder. A folder that does not exist yet gets its cmp_energy run first. SCHEMATIC must be the
# schematic of the drawing that the run extracted. signoff sim exits non-zero while the energy row is
# missed, so its status is ignored. The split fails on a run log without energy_fj.
SCHEMATIC ?= circuits/comparator.spice

energy_split: setup build/gds/comparator.gds
	-test -d $(RUN) || $(SIM) cmp_energy --corner typical --out $(RUN)
	$(PYTHON) scripts/energy_split.py $(RUN) --schematic $(SCHEMATIC)

clean:
	rm -rf build
