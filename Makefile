# Ansa: second-order switched-capacitor delta-sigma modulator on SKY130.
# make run      the main job: the whole modulator at typical (mean error, supply current, plot)
# make test     the project's own tests (measurement code)
# make signoff  signoff run, whole, on every configuration in signoff/
# make bench B=int1_settle C=ss_cold   one bench at one corner, while designing
CONFIG := signoff/ansa.toml
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),/opt/eda/bin/python3)
B ?= mod_tt
C ?= tt

.PHONY: run test signoff bench layout

run:
	signoff sim $(CONFIG) mod_tt --corner tt
	$(PYTHON) -m measure.plot_mod build/signoff/ansa.sim.mod_tt/spec/mod_tt/tt docs/img/mod_tt.png

layout:
	$(KLAYOUT_PYTHON) layout/draw_int1.py

test:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@for config in signoff/*.toml; do case $$config in *.limits.toml) ;; *) signoff run $$config || exit 1 ;; esac; done

bench:
	signoff sim $(CONFIG) $(B) --corner $(C)
