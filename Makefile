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
TONEDIR := build/tone/$(CORNER)_$(VDD)_$(TEMP)
TONEBIN ?= 5
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN   := int1 int2 comp
KIT     := $(PDK_ROOT)/sky130A/libs.tech/combined

# ---- corner models, as signoff's corners take them ---------------------------
# The kit's .lib sections leave resistors and capacitors nominal; the slow
# corners take them high and the fast one low, as the locked corners do.
RC_ss   := high
RC_ff   := low
RC      ?= $(or $(RC_$(CORNER)),nom)
RESCAP  := $(if $(filter nom,$(RC)),typical,$(RC))
define corner_models
echo ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"; \
	for file in continuous/parameters_fet_$(CORNER) continuous/parameters_res_$(RC) continuous/parameters_cap_$(RC) \
	  continuous/models_global continuous/models_fet continuous/models_bjt continuous/models_diodes \
	  continuous/models_resistors continuous/models_capacitors corners/$(CORNER) corners/$(CORNER)/specialized_cells \
	  rescap/res_$(RESCAP)__cap_$(RESCAP) rescap/res_$(RESCAP)__cap_$(RESCAP)__lin; do \
	  test -f $(KIT)/$$file.spice || { echo "no $(KIT)/$$file.spice" >&2; exit 1; }; \
	  echo ".include $(KIT)/$$file.spice"; done
endef

.PHONY: size sim tone sndr gds layout extract plots test pytest signoff clean

# ---- gm/Id partial-slewing sizing ------------------------------------------
size:
	$(PYTHON) -m sizing --fs $(FS) --osr $(OSR) --sqndr $(SQNDR) --corner $(CORNER) --temp $(TEMP) --vdd $(VDD)

# ---- whole modulator on transistors, drawn blocks extracted -------------------
sim: extract
	@mkdir -p $(SIMDIR)
	@{ echo "* mod_sim at $(CORNER), $(VDD) V, $(TEMP) C, res and cap $(RC)"; \
	  $(corner_models); \
	  echo ".temp $(TEMP)"; \
	  for cell in $(filter-out $(DRAWN),$(CELLS)); do echo ".include $(CURDIR)/ip/$$cell.spice"; done; \
	  for cell in $(DRAWN); do echo ".include $(CURDIR)/build/extracted/$$cell.spice"; done; \
	  echo ".include $(CURDIR)/benches/mod_sim.sp"; \
	  echo ".param vdd=$(VDD) vref=0.8 vin=$(VIN) amp=$(AMP) fin=$(FIN)"; \
	  echo ".end"; } > $(SIMDIR)/run.sp
	@printf 'set num_threads=1\nset ngbehavior=hsa\n' > $(SIMDIR)/.spiceinit
	cd $(SIMDIR) && SPICE_USERINIT_DIR=. ngspice -b run.sp > run.log 2>&1 || { tail -20 run.log; exit 1; }
	@grep -E '^(power_mw|x1_peak_v) *=' $(SIMDIR)/run.log
	@$(PYTHON) -m measure.bits $(SIMDIR)/mod_sim.txt:bit_mean

# ---- a -6 dBFS tone on transistors, 8192 bits --------------------------------
# Bin TONEBIN of 8192 (5: 3125 Hz); about two hours on one core, outside CI.
tone: extract
	@mkdir -p $(TONEDIR)
	@{ echo "* mod_tone at $(CORNER), $(VDD) V, $(TEMP) C, res and cap $(RC)"; \
	  $(corner_models); \
	  echo ".temp $(TEMP)"; \
	  for cell in $(filter-out $(DRAWN),$(CELLS)); do echo ".include $(CURDIR)/ip/$$cell.spice"; done; \
	  for cell in $(DRAWN); do echo ".include $(CURDIR)/build/extracted/$$cell.spice"; done; \
	  echo ".include $(CURDIR)/benches/mod_tone.sp"; \
	  echo ".param vdd=$(VDD) vref=0.8 vin=0 amp=0.4 fin={$(TONEBIN)*5.12meg/8192}"; \
	  echo ".end"; } > $(TONEDIR)/run.sp
	@printf 'set num_threads=1\nset ngbehavior=hsa\n' > $(TONEDIR)/.spiceinit
	cd $(TONEDIR) && SPICE_USERINIT_DIR=. ngspice -b run.sp > run.log 2>&1 || { tail -20 run.log; exit 1; }
	@$(PYTHON) -m measure.tone $(TONEDIR)/mod_tone.txt --bin $(TONEBIN)

# ---- drawn blocks from the kit's generators, then DRC, LVS and extraction ----
# Each GDS is removed first, so a script that stops part-way leaves none.
gds:
	@mkdir -p build/layout
	@for cell in $(DRAWN); do \
	  rm -f build/layout/$$cell.gds; \
	  magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$cell.tcl < /dev/null > build/layout/$$cell.log 2>&1 \
	    || { tail -20 build/layout/$$cell.log; exit 1; }; \
	  test -s build/layout/$$cell.gds || { tail -20 build/layout/$$cell.log; echo "make gds: no build/layout/$$cell.gds"; exit 1; }; \
	done

layout: gds
	@for cell in $(DRAWN); do signoff run signoff/$$cell.toml || exit 1; done

extract: gds
	@for cell in $(DRAWN); do signoff extract signoff/$$cell.toml $$cell || exit 1; done

# ---- the datasheet's plots from the last runs ------------------------------
# The curves come from a finished make sndr run and a finished signoff run.
SPEC    ?= build/signoff/sdm/spec
STEPRUN ?= $(SPEC)/int1_step/ss_hot
LOOPRUN ?= $(SPEC)/ota1_loop/ff_cold
plots: gds
	@for cell in $(DRAWN); do klayout -zz -r doc/plots/layout.py -rd gds=build/layout/$$cell.gds \
	  -rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp -rd png=doc/$${cell}_layout.png || exit 1; done
	$(PYTHON) doc/plots/curves.py --sndr $(SNDRDIR) --source "make sndr CORNER=$(CORNER) VDD=$(VDD) TEMP=$(TEMP)"
	$(PYTHON) doc/plots/curves.py --step $(STEPRUN) --loop $(LOOPRUN) --source "signoff run signoff/sdm.toml"

# ---- the behavioural model with this corner's block figures ----------------
# The blocks are characterised at CORNER, VDD and TEMP (drawn ones extracted), then
# the model runs in Verilator; the spectrum and the level sweep are its own.
sndr: extract
	@mkdir -p $(SNDRDIR)
	@{ echo "* sndr at $(CORNER), $(VDD) V, $(TEMP) C, res and cap $(RC)"; \
	  $(corner_models); \
	  echo ".temp $(TEMP)"; \
	  echo ".param vdd=$(VDD) vref=0.8"; } > $(SNDRDIR)/header.spice
	@cat $(foreach cell,$(filter-out $(DRAWN),$(CELLS)),ip/$(cell).spice) $(foreach cell,$(DRAWN),build/extracted/$(cell).spice) > $(SNDRDIR)/cells.spice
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
