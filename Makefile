# Ansa build, tests and sign-off
CONFIG := signoff/ansa.toml
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),/opt/eda/bin/python3)
B ?= mod_tt
C ?= tt
# the corner of the lowest sndr_model in the last CI run
WORST ?= ff_hot
SWEEP := build/signoff/sweep/spec/model_sweep/$(WORST)

.PHONY: run test signoff bench layout crossings plots sweep stair

run:
	signoff sim $(CONFIG) mod_tt --corner tt
	$(PYTHON) -m measure.plot_mod build/signoff/ansa.sim.mod_tt/spec/mod_tt/tt doc/img/mod_tt.png

# Draw the cells and extract them for tests/test_layout.py. A cell whose match fails writes no netlist,
# so the test fails on it; the error is ignored here so that a planted layout fault still builds.
layout:
	$(KLAYOUT_PYTHON) layout/ota1.py build/gds
	$(KLAYOUT_PYTHON) layout/int1_cap.py build/gds
	$(KLAYOUT_PYTHON) layout/int1_sw.py build/gds
	rm -rf build/extracted
	-signoff extract signoff/int1.toml ota1 int1_sw int1_cap --to build/extracted --out build/signoff/extract

plots: layout sweep
	$(KLAYOUT_PYTHON) layout/plot_cells.py --gds build/gds
	signoff sim $(CONFIG) ota1_ac ota2_ac --corner tt --out build/signoff/plots
	signoff sim $(CONFIG) int1_settle --corner ss_hot --at uicm=0 --out build/signoff/plots_settle
	$(PYTHON) -m measure.plots loop build/signoff/plots/spec/ota1_ac/tt doc/img/ota1_loop.png
	$(PYTHON) -m measure.plots loop build/signoff/plots/spec/ota2_ac/tt doc/img/ota2_loop.png
	$(PYTHON) -m measure.plots settle build/signoff/plots_settle/spec/int1_settle/ss_hot doc/img/int1_settle.png
	$(PYTHON) -m measure.plots spectrum $(SWEEP)/trace.txt doc/img/model_spectrum.png --title "Model output spectrum, -6 dBFS, $(WORST)"
	$(PYTHON) -m measure.plots sweep $(SWEEP)/sweep.txt doc/img/model_sweep.png --title "Model SNDR against input level, $(WORST)"

sweep:
	signoff sim $(CONFIG) model_sweep --corner $(WORST) --out build/signoff/sweep

# tests/test_layout.py reads the extracted cells
test: layout
	$(PYTHON) -m pytest -q tests

signoff: layout
	@for config in signoff/*.toml; do case $$config in *.limits.toml) ;; *) signoff run $$config || exit 1 ;; esac; done

crossings: layout
	signoff sim signoff/crossings/ansa_crossings.toml ota1_ac ota2_ac bias_op ron_sw comp clkgen boot_stress int1_settle mod_dc \
	  --corner ss_cold_hi,ff_hot_lo,ff_cold_hi,ss_cold_lorc,ff_hot_hirc --samples 0 --out build/signoff/crossings
	signoff sim signoff/crossings/ansa_crossings.toml ota1_ac --corner tt --samples 10 --out build/signoff/offset

# DC staircase at ff_hot and tt (R41; about 30 CPU-min a corner; CI runs ff_hot)
stair: layout
	signoff sim $(CONFIG) mod_stair --corner ff_hot,tt --out build/signoff/stair

bench:
	signoff sim $(CONFIG) $(B) --corner $(C)
