# ==============================================================================
# Makefile -- Wetgap make targets
# ==============================================================================
#   make demo                      start-up and calibration at typical: VREF, READY time, code, PNG
#   make test                      what CI runs: every signoff configuration, own checks, pending list
#   make sim BENCH=tc CORNER=tt    one bench at one corner (signoff sim)
#   make study, make study-mm      the study runs behind the sizes (design notes)
#   make crossings                 the ranges' crossing corners, outside CI (design notes)
#   make cosim                     the SAR logic compiled for ngspice's d_cosim (Icarus)
#   make layout                    the core's leaf blocks, build/layout/{cell}.gds (KLayout)
#   make layout-rules              own LU.b and wide-metal checks: their test, then the blocks
#   make core-signoff              signoff run signoff/core.toml (drawn blocks, one row each)
SHELL   := /bin/bash
CONFIG  := signoff/wetgap.toml
BENCHES := $(shell awk '/^\[\[/{b=($$0=="[[bench]]")} b && /^name *=/{gsub(/[" ]/,"",$$0); sub(/name=/,"",$$0); print}' $(CONFIG))
CORNERS := tt ss_cold ff_hot
BENCH   ?=
CORNER  ?= tt
PY      ?= /usr/bin/python3

.PHONY: all demo test sim study study-mm crossings cosim deps clean layout layout-rules core-signoff

all: cosim

build/cosim/wetgap_ctrl.vvp: rtl/wetgap_ctrl.sv rtl/wetgap_ctrl_cosim.v tb/build_cosim.sh
	bash tb/build_cosim.sh

cosim: build/cosim/wetgap_ctrl.vvp

# Debian packages the project uses beyond the machine's tools (plots)
deps:
	@$(PY) -c 'import matplotlib' 2>/dev/null || \
	  { apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq python3-matplotlib; }

# signoff sim exits non-zero when a row is missed; the demo still plots, and fails
# only when the transient itself did not run (no tran_wave.txt, no figures).
demo: cosim deps
	-signoff sim $(CONFIG) tran --corner tt --samples 0 --out build/demo
	@grep -E '^(t_ready_us|code|dc_code|vref_v) = ' build/demo/spec/tran/tt/command.log \
	  || { echo "make demo: the tran bench printed no figures"; exit 1; }
	$(PY) doc/plot_demo.py build/demo/spec/tran/tt build/demo/wetgap_demo.png
	@echo "make demo: wrote build/demo/wetgap_demo.png" 

test: cosim deps
	bash tests/run.sh

sim: cosim
	@[ -n "$(BENCH)" ] || { echo "make sim: name a bench: BENCH=one of: $(BENCHES)"; exit 2; }
	@case " $(BENCHES) " in *" $(BENCH) "*) ;; *) echo "make sim: unknown bench '$(BENCH)'; benches: $(BENCHES)"; exit 2;; esac
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "make sim: unknown corner '$(CORNER)'; corners: $(CORNERS)"; exit 2;; esac
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

study:
	signoff sim benches/study/study.toml npn_pair --corner tt --samples 50
	signoff sim benches/study/study.toml npn_leak --corner tt --at temp=125

# DR1: each device group's share of sigma(VREF) (kit's per-instance mm_ok)
study-mm:
	bash benches/study/mm_groups.sh 20

# slow-cold, fast-hot at 1.08 V, and MOS against passives (benches/study/crossings.toml)
crossings: cosim
	-signoff sim benches/study/crossings.toml loop startup tran -j 3 --schematic --out build/crossings

PYTHON_EXE ?= /opt/eda/bin/python3
LAYOUT_CELLS := npn_array sub_mirror op1_pair

layout:
	$(PYTHON_EXE) layout/core.py

layout-rules: layout
	$(PYTHON_EXE) tests/test_rules.py
	$(PYTHON_EXE) layout/rules.py $(foreach c,$(LAYOUT_CELLS),build/layout/$(c).gds)

core-signoff: layout
	signoff run signoff/core.toml --out build/signoff-core/run

clean:
	rm -rf build
