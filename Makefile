# ----------------------------------------------------------------------------
# Makefile  sizing, simulation and sign-off of sdm2
# ----------------------------------------------------------------------------
PYTHON  ?= python3
FS      ?= 5.12e6
OSR     ?= 128
SQNDR   ?= 100
CORNER  ?= tt
VDD     ?= 1.8
TEMP    ?= 27
VIN     ?= 0.2
AMP     ?= 0
FIN     ?= 1k
CELLS   := $(shell $(PYTHON) -c "import tomllib; print(*tomllib.load(open('signoff/sdm.toml', 'rb'))['library']['cells'])")
SIMDIR  := build/sim/$(CORNER)_$(VDD)_$(TEMP)
SNDRDIR := build/sndr/$(CORNER)_$(VDD)_$(TEMP)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
GDS     := build/layout/int1.gds

.PHONY: size sim sndr gds layout extract plots test pytest signoff clean

# ---- gm/Id partial-slewing sizing ------------------------------------------
size:
	$(PYTHON) -m sizing --fs $(FS) --osr $(OSR) --sqndr $(SQNDR) --corner $(CORNER) --temp $(TEMP) --vdd $(VDD)

# ---- whole modulator on transistors, int1 extracted --------------------------
sim: extract
	@mkdir -p $(SIMDIR)
	@{ echo "* mod_sim at $(CORNER), $(VDD) V, $(TEMP) C"; \
	  echo ".lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $(CORNER)"; \
	  echo ".temp $(TEMP)"; \
	  for cell in $(filter-out int1,$(CELLS)); do echo ".include $(CURDIR)/ip/$$cell.spice"; done; \
	  echo ".include $(CURDIR)/build/extracted/int1.spice"; \
	  echo ".include $(CURDIR)/benches/mod_sim.sp"; \
	  echo ".param vdd=$(VDD) vref=0.8 vin=$(VIN) amp=$(AMP) fin=$(FIN)"; \
	  echo ".end"; } > $(SIMDIR)/run.sp
	@printf 'set num_threads=1\nset ngbehavior=hsa\n' > $(SIMDIR)/.spiceinit
	cd $(SIMDIR) && SPICE_USERINIT_DIR=. ngspice -b run.sp > run.log 2>&1 || { tail -20 run.log; exit 1; }
	@grep -E '^(power_mw|x1_peak_v) *=' $(SIMDIR)/run.log
	@$(PYTHON) -m measure.bits $(SIMDIR)/mod_sim.txt:bit_mean

# ---- int1 drawn from the kit's generators, then DRC, LVS and extraction ----
# The GDS is removed first, so a script that stops part-way leaves none.
gds:
	@mkdir -p build/layout
	@rm -f $(GDS)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/int1.tcl < /dev/null > build/layout/int1.log 2>&1 \
	  || { tail -20 build/layout/int1.log; exit 1; }
	@test -s $(GDS) || { tail -20 build/layout/int1.log; echo "make gds: no $(GDS)"; exit 1; }

layout: gds
	signoff run signoff/int1.toml

extract: gds
	signoff extract signoff/int1.toml int1

# ---- the datasheet's plots from the last runs ------------------------------
# The curves come from a finished make sndr run and a finished signoff run.
SPEC    ?= build/signoff/sdm/spec
STEPRUN ?= $(SPEC)/int1_step/ss_hot
LOOPRUN ?= $(SPEC)/ota1_loop/ff_cold
plots: gds
	klayout -zz -r doc/plots/layout.py -rd gds=$(GDS) -rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp -rd png=doc/int1_layout.png
	$(PYTHON) doc/plots/curves.py --sndr $(SNDRDIR) --source "make sndr CORNER=$(CORNER) VDD=$(VDD) TEMP=$(TEMP)"
	$(PYTHON) doc/plots/curves.py --step $(STEPRUN) --loop $(LOOPRUN) --source "signoff run signoff/sdm.toml"

# ---- the behavioural model with this corner's block figures ----------------
# The blocks are characterised at CORNER, VDD and TEMP (int1 extracted), then
# the model runs in Verilator; the spectrum and the level sweep are its own.
sndr: extract
	@mkdir -p $(SNDRDIR)
	@{ echo "* sndr at $(CORNER), $(VDD) V, $(TEMP) C"; \
	  echo ".lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $(CORNER)"; \
	  echo ".temp $(TEMP)"; \
	  echo ".param vdd=$(VDD) vref=0.8"; } > $(SNDRDIR)/header.spice
	@cat $(foreach cell,$(filter-out int1,$(CELLS)),ip/$(cell).spice) build/extracted/int1.spice > $(SNDRDIR)/cells.spice
	$(PYTHON) -m model.bench --header $(SNDRDIR)/header.spice --netlist $(SNDRDIR)/cells.spice \
	  --folder $(SNDRDIR) --vdd $(VDD) --temp $(TEMP) \
	  --spectrum $(SNDRDIR)/spectrum.csv --sweep $(SNDRDIR)/sweep.csv > $(SNDRDIR)/model.log \
	  || { cat $(SNDRDIR)/model.log; exit 1; }
	@grep -E '^(sndr_[0-9]+k_db|x1_peak_v|int1_err_pct) =' $(SNDRDIR)/model.log
	@grep -E '^sndr_db =' $(SNDRDIR)/model.log

# ---- tests and sign-off ----------------------------------------------------
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: gds
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
