CONFIG := signoff/cadlightfront.toml
PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
SIGNOFF_FLAGS ?=
BENCHES := ac stab noise wake eye pd stress overload
CORNERS := tt ss_cold ss_hot ff_cold ff_hot

.PHONY: all build seq stim gds selft venv test check typical crossings corners mismatch core plots datasheet sequencer model model-build sweeps clean

all: build

build: seq stim gds model-build

seq: build/seq/seq.vvp

build/seq/seq.vvp: rtl/seq.sv scripts/build_seq.sh
	sh scripts/build_seq.sh

stim: build/stim/eye_prbs7.sp

gds: build/core/core.gds

# KLayout's Python with the kit's PCells
build/core/core.gds: layout/core.py
	mkdir -p build/core
	$(LAYOUT_PYTHON) layout/core.py $@

# the netlist that signoff/core.toml simulates: signoff's extraction with the
# schematic's selft=0 put back on every npn13G2, which the extraction drops
selft: build/core/core_selft.spice

build/core/core_selft.spice: build/core/core.gds circuits/core.sp circuits/tia.sp circuits/integ_in.sp tools/selft.py
	signoff extract signoff/core.toml core -D extracted=
	$(PYTHON) tools/selft.py build/extracted/core.spice --out $@

build/stim/eye_prbs7.sp: tools/prbs.py
	mkdir -p build/stim
	$(PYTHON) tools/prbs.py --order 7 --periods 3 --start 1.2e-6 --out $@

test: selft
	SELFT_NETLIST=build/extracted/core.spice $(PYTHON) -m pytest -q tests

# The core's configuration runs beside the receiver's on two of the cores, and each
# log is printed once its run has ended.
check: build selft test
	mkdir -p build/check
	signoff run signoff/core.toml -j 2 > build/check/core.log 2>&1 & core=$$!; \
	  signoff run signoff/cadlightfront.toml -j $$(nproc) > build/check/cadlightfront.log 2>&1; receiver=$$?; \
	  wait $$core; core=$$?; \
	  cat build/check/cadlightfront.log build/check/core.log; \
	  [ $$receiver -eq 0 ] && [ $$core -eq 0 ]

# python packages that the post scripts import, in a virtual environment under build/
VENV := build/venv
venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

space := $(subst ,, )
TYPICAL := ac stab tia_loop noise pd wake eye
TYPICAL_RUN := build/signoff/cadlightfront.sim.$(subst $(space),+,$(TYPICAL))
OFFSET_RUN := build/signoff/cadlightfront.sim.offset

# The offset bench runs beside the others, because its light levels come from --at.
typical: build venv
	mkdir -p build/typical
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH"; export PATH; \
	  signoff sim $(CONFIG) $(TYPICAL) --corner tt --samples 0 > build/typical/benches.log 2>&1 & benches=$$!; \
	  signoff sim $(CONFIG) offset --corner tt --samples 0 --at iavg=5e-6,50e-6 > build/typical/offset.log 2>&1; offset=$$?; \
	  wait $$benches; status=$$?; cat build/typical/benches.log build/typical/offset.log; \
	  [ $$status -eq 0 ] && [ $$offset -eq 0 ]
	$(VENV)/bin/python3 tools/eye.py --plot build/typical/eye_tt.png $(TYPICAL_RUN)/spec/eye/tt > /dev/null
	{ cat $(TYPICAL_RUN)/spec/table.md; tail -n +3 $(OFFSET_RUN)/spec/table.md; } > build/typical/table.md
	sed -n 's/^offset tt iavg=\([^:]*\): offset_mv=\([^,]*\),.*/| Offset at \1 A without mismatch, printed (the offset row takes 20 samples) | within 2 | \2 | mV | tt | | | printed |/p' \
	  build/typical/offset.log > build/typical/offset.md
	test $$(wc -l < build/typical/offset.md) -eq 2 || { echo "typical: no nominal offset at 5 and 50 uA" >&2; exit 1; }
	cat build/typical/offset.md >> build/typical/table.md
	@cat build/typical/table.md
	@echo "table: build/typical/table.md, eye plot: build/typical/eye_tt.png"

# crossed corners, outside CI: each block's shortest bench (core ac, integrator
# offset, limiter, bias pd) and the offset loop's stability bench
CROSSINGS := ss_cold_high ff_hot_low ss_passives_fast ff_passives_slow ss_mos_fast_hbt ff_mos_slow_hbt

crossings: build venv
	rm -rf build/crossings
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH"; export PATH; status=0; \
	for corner in $(CROSSINGS); do \
	  signoff sim signoff/crossings.toml ac lim pd stab --corner $$corner -j 3 --out build/crossings/$$corner || status=1; \
	  signoff sim signoff/crossings.toml offset --corner $$corner --samples 0 --at iavg=5e-6,50e-6 \
	    --out build/crossings/$$corner-offset || status=1; \
	done; \
	$(VENV)/bin/python3 tools/crossings.py build/crossings --corners $(CROSSINGS) \
	  --limits signoff/cadlightfront.limits.toml signoff/cadlightfront.toml > build/crossings/table.md || status=1; \
	cat build/crossings/table.md; exit $$status

corners: build
	for bench in $(BENCHES); do \
	  signoff sim $(CONFIG) $$bench || exit 1; \
	done

mismatch: build venv
	signoff sim $(CONFIG) offset
	signoff sim $(CONFIG) pair --corner tt --samples 20
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim signoff/mismatch.toml wake --corner tt,ss_cold --samples 5 -j 4

core: build selft
	mkdir -p doc/plots
	$(LAYOUT_PYTHON) layout/plot.py build/core/core.gds doc/plots/core.png
	signoff run $(SIGNOFF_FLAGS) signoff/core.toml

# datasheet curves, outside CI: the ac, stab and wake benches at tt and the eye at tt
# and at ff_hot, the corner of the smallest opening in the last CI run
PLOTS := build/plots

plots: build venv
	rm -rf $(PLOTS)
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH"; export PATH; \
	  signoff sim $(CONFIG) ac stab wake eye --corner tt -j 2 --out $(PLOTS)/tt && \
	  signoff sim $(CONFIG) eye --corner ff_hot -j 1 --out $(PLOTS)/ff_hot
	$(VENV)/bin/python3 tools/datasheet_plots.py --ac $(PLOTS)/tt/spec/ac/tt --stab $(PLOTS)/tt/spec/stab/tt \
	  --wake $(PLOTS)/tt/spec/wake/tt --out doc/plots
	$(VENV)/bin/python3 tools/eye.py --plot doc/plots/eye_tt.png $(PLOTS)/tt/spec/eye/tt
	$(VENV)/bin/python3 tools/eye.py --plot doc/plots/eye_ff_hot.png $(PLOTS)/ff_hot/spec/eye/ff_hot

# the datasheet's table from the values of the last make check
RUN ?= make check
datasheet:
	$(PYTHON) tools/datasheet_table.py build/signoff --run "$(RUN)" --out doc/datasheet_table.rst

# reset test and bench in Icarus, then the OpenROAD flow
sequencer:
	signoff sim $(CONFIG) seq seq_flow -j 2

# real-number model at the typical corner, from the committed parameter file
MODEL_SOURCES := model/rx_model.sv model/bias_model.sv model/tia_model.sv model/integ_model.sv \
  model/lim_model.sv rtl/seq.sv

model-build: build/model/tt/wake_tb.vvp build/model/tt/pattern_tb.vvp

build/model/tt/params.svh: model/params_tt.svh
	mkdir -p $(@D)
	cp $< $@

# iverilog has no -Werror, so any message it prints fails the build
build/model/tt/%.vvp: model/%.sv $(MODEL_SOURCES) model/model.svh build/model/tt/params.svh
	iverilog -g2012 -Wall -I build/model/tt -I model -s $* -o $@.tmp $(MODEL_SOURCES) $< > $@.log 2>&1 \
	  && [ ! -s $@.log ] || { cat $@.log >&2; rm -f $@.tmp $@; exit 1; }
	mv -f $@.tmp $@

# the model bench at tt, whose fitted parameters become the committed file
MODEL_RUN := build/model/bench

model: build venv
	rm -rf $(MODEL_RUN)
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim $(CONFIG) model --corner tt -j 1 --out $(MODEL_RUN)
	cp $(MODEL_RUN)/spec/model/tt/model/params.svh model/params_tt.svh

# long records on the model at tt, outside CI: doc/sweeps.rst and its plots
sweeps: model-build venv
	$(VENV)/bin/python3 tools/model_sweeps.py --params build/model/tt --out build/sweeps

clean:
	rm -rf build
