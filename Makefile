VENV     := build/venv
PYTHON   := $(VENV)/bin/python3
PDK_ROOT ?= /opt/pdk
KIT      := $(PDK_ROOT)/ihp-sg13g2
STDCELL  := $(KIT)/libs.ref/sg13g2_stdcell
LIBERTY  := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CONFIG   := signoff/whisper_tap.toml
CORNER   ?= tt
export TMPDIR := /tmp
# signoff runs the benches' post scripts with the first python3 on PATH
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all setup cosim stdcell tables logic channel long test signoff clean

all: setup cosim stdcell

# PYTHON ENVIRONMENT
setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir -q -r requirements.txt
	touch $@

# PHASE GENERATOR
cosim: build/cosim/wt_phasegen.vvp

build/cosim/wt_phasegen.vvp: rtl/wt_phasegen.sv benches/wt_phasegen_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

stdcell: build/stdcell/wt_phasegen.sp

build/stdcell/wt_phasegen.json: rtl/wt_phasegen.sv
	mkdir -p $(@D)
	yosys -q -l build/stdcell/synth.log -p "read_liberty -lib $(LIBERTY); \
	  read_slang -DWT_STDCELL $< --top wt_phasegen; hierarchy -top wt_phasegen; \
	  synth -top wt_phasegen -flatten; dfflegalize -cell \$$_DFF_PN0_ 01 -cell \$$_DLATCH_P_ 01; \
	  dfflibmap -liberty $(LIBERTY); abc -liberty $(LIBERTY); opt_clean -purge; \
	  splitnets -ports; insbuf -buf sg13g2_buf_1 A X; opt_clean -purge; \
	  hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
	  stat -liberty $(LIBERTY); write_json $@"

build/stdcell/wt_phasegen.sp: build/stdcell/wt_phasegen.json rtl/stdcell_spice.py $(VENV)/.done
	$(PYTHON) rtl/stdcell_spice.py $< $(STDCELL)/spice/sg13g2_stdcell.spice $@

logic: build/logic/overlap.vvp
	vvp -n $< | tee build/logic/overlap.log
	grep -q "^failures = 0$$" build/logic/overlap.log

build/logic/overlap.vvp: rtl/wt_phasegen.sv benches/logic/overlap_tb.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# DEVICE TABLES
tables: setup
	$(PYTHON) sizing/gmid_sweep.py

# CHANNEL
channel: all
	signoff sim $(CONFIG) function --corner $(CORNER)
	$(PYTHON) benches/plot_channel.py build/signoff/whisper_tap.sim.function/spec/function/$(CORNER) doc/channel_$(CORNER).png

# LONG CHANNEL RUNS, OUTSIDE CI
BENCH ?= thd
long: all
	signoff sim benches/long_runs.toml $(BENCH) --corner $(CORNER)

# TESTS
test: all logic
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build
