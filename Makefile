PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK = ihp-sg13g2
PYTHON ?= python3
XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LYP = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp
CELLS = lo_div2 lo_phase lo_driver sw_bias mixer bb_cap tia
NETLISTS = $(CELLS:%=build/netlist/%.spice)
CONFIG = signoff/temrix.toml
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CROSSED = crossed/temrix_crossed.toml
CROSSINGS = tt_1v20_27,ss_1v14_m40,ff_1v26_85,ss_1v14_85,ff_1v14_85,ff_1v26_m40,ss_1v14_m40_rwcs_cbcs,ff_1v26_85_rbcs_cwcs
# the blocker where the block runs give the least gm
CROSSED_BLOCKER = ss_1v14_85
# the divider's toggle margin where it is slowest
CROSSED_LO = ss_1v14_m40,ss_1v14_85
F_TOGGLE = 2.2875e9
CROSSED_JOBS ?= 8
RECORD_VIEWS = the tia from its merged extraction, the other cells schematic
SHELL = /bin/bash
comma = ,
.SHELLFLAGS = -eo pipefail -c

CORNER ?= ss_1v14_m40
# conditions other than the corner's own, such as AT="vdd=1.2 temp=27" for the test condition
AT ?=
TRIM_TAG = $(CORNER)$(if $(AT),_at_$(subst =,,$(subst $(eval) ,_,$(strip $(AT)))))

.PHONY: typ test netlist tools core layout_png corners wake crossed trim model linearity datasheet attribution clean

typ: tools netlist core
	@echo "the rx testbench at tt_1v20_27 runs for about 8 minutes on one core"
	signoff sim $(CONFIG) rx --corner tt_1v20_27 --samples 0

netlist: $(NETLISTS)

# xschem exits 0 even when it writes nothing, so the result is checked
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) -N $(@F) $< >$@.log 2>&1
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* (see $@.log)"; rm -f $@; exit 1; }

# the generators name a cell by a hash of its parameters, and Magic reads a stale cell of that name
# from its folder instead of drawing it again, so the folder starts empty
core: build/gds/tia.gds build/extracted/tia_merged.spice

build/gds/tia.gds: layout/tia.tcl
	@command -v magic >/dev/null || { echo "missing tool: magic"; exit 1; }
	@test -f $(MAGICRC) || { echo "missing kit: no Magic setup under $(PDK_ROOT)/ihp-sg13g2"; exit 1; }
	rm -rf build/mag build/gds/tia.gds && mkdir -p build/mag build/gds
	cd build/mag && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/tia.tcl >../core.log 2>&1 </dev/null
	@grep -q '^tia drawn' build/core.log || { echo "magic did not draw the tia (see build/core.log)"; rm -f $@; exit 1; }

# signoff's extraction of the tia, matched to its schematic, then the receiver's copy with the
# parallel fingers merged
build/extracted/tia_merged.spice: build/gds/tia.gds build/netlist/tia.spice layout/merge_fingers.py
	signoff extract signoff/tia.toml tia
	$(PYTHON) layout/merge_fingers.py build/extracted/tia.spice $@

# the picture in doc/, committed
layout_png: build/gds/tia.gds
	@command -v klayout >/dev/null || { echo "missing tool: klayout"; exit 1; }
	QT_QPA_PLATFORM=offscreen klayout -z -nc -rx -r layout/png.py -rd gds=build/gds/tia.gds -rd lyp=$(LYP) \
	  -rd png=doc/tia_layout.png -rd width=1200 -rd height=670

tools:
	@for tool in signoff ngspice xschem magic netgen klayout; do command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@test -d $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models || { echo "missing kit: ihp-sg13g2 under $(PDK_ROOT)"; exit 1; }

# pytest runs even when a sign-off fails, and any failure fails the target
test: tools netlist core
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	$(PYTHON) -m pytest -q tests || status=1; exit $$status

# records of what CI leaves out, committed with the command that wrote them; the runs share the cores,
# and the record is written only when every one of them has passed. CORNER_RUNS=no writes the record
# from the runs already in build/corners, for example after one of them was repeated on its own.
# The mismatch samples of the rx testbench, then those of the lo testbench, take five cores. The other
# three run the corners testbench (three receivers at once in each run), then the duty sweep beside the
# stress runs, then the nominal lo and lo_pd testbenches.
CORNER_SAMPLES = 16
SAMPLE_CORNERS = tt_1v20_27,ff_1v26_85
STRESS_CORNERS = ff_1v26_85,ss_1v14_m40
NOMINAL_CORNERS = tt_1v20_27,ss_1v14_m40,ff_1v26_85
DUTIES = 0.45,0.48,0.52,0.55
CORNER_RUNS ?= yes

corners: tools netlist core
	@mkdir -p records build/corners
	$(if $(filter no,$(CORNER_RUNS)),@echo "the record is written from the runs in build/corners"; true,pids=(); \
	{ status=0; \
	  for corner in $(subst $(comma), ,$(SAMPLE_CORNERS)); do \
	    signoff sim $(CONFIG) rx --corner $$corner --samples $(CORNER_SAMPLES) -j 5 --out build/signoff/corners_rx_$$corner \
	      >build/corners/rx_$$corner.txt 2>&1 || status=1; done; \
	  signoff sim $(CONFIG) lo --corner $(SAMPLE_CORNERS) --samples $(CORNER_SAMPLES) -j 5 --out build/signoff/corners_lo \
	    >build/corners/lo.txt 2>&1 || status=1; \
	  exit $$status; } & pids+=($$!); \
	{ status=0; \
	  signoff sim $(CONFIG) corners -j 1 >build/corners/codes.txt 2>&1 || status=1; \
	  signoff sim $(CONFIG) stress --corner $(STRESS_CORNERS) -j 1 --out build/signoff/corners_stress \
	    >build/corners/stress.txt 2>&1 & stress=$$!; \
	  signoff sim $(CONFIG) rx --corner tt_1v20_27 --samples 0 --at lo2x_duty=$(DUTIES) -j 2 --out build/signoff/corners_duty \
	    >build/corners/duty.txt 2>&1 || status=1; \
	  wait $$stress || status=1; \
	  signoff sim $(CONFIG) lo --corner $(NOMINAL_CORNERS) -j 3 --out build/signoff/corners_lo_nominal \
	    >build/corners/lo_nominal.txt 2>&1 || status=1; \
	  signoff sim $(CONFIG) lo_pd --corner $(NOMINAL_CORNERS) -j 3 >build/corners/lo_pd.txt 2>&1 || status=1; \
	  exit $$status; } & pids+=($$!); \
	status=0; for pid in $${pids[@]}; do wait $$pid || status=1; done; \
	cat build/corners/*.txt; exit $$status)
	{ echo "# written by make corners at $$(git rev-parse --short HEAD), $(RECORD_VIEWS)"; \
	  cat build/corners/codes.txt $(foreach corner,$(subst $(comma), ,$(SAMPLE_CORNERS)),build/corners/rx_$(corner).txt) \
	    build/corners/lo.txt build/corners/lo_nominal.txt \
	    build/corners/lo_pd.txt build/corners/duty.txt build/corners/stress.txt; \
	  echo; echo "The lo testbench's switch gate windows, which signoff's summary lines cut short:"; echo; \
	  for run in build/signoff/corners_lo_nominal/spec/lo/*; do \
	    echo "lo $$(basename $$run): $$(tr '\n' ' ' <$$run/post.log)"; done; \
	  echo; echo "The stress testbench's device voltages, which signoff's summary lines cut short:"; \
	  $(PYTHON) -m benches.records log stress build/signoff/corners_stress/spec/stress; \
	  echo; echo "Each mismatch sample of the rx testbench beside the lo testbench's figures of the same corner and seed:"; echo; \
	  $(PYTHON) -m benches.attribution samples \
	    $(subst $(eval) ,$(comma),$(foreach corner,$(subst $(comma), ,$(SAMPLE_CORNERS)),build/signoff/corners_rx_$(corner)/spec/rx)) \
	    build/signoff/corners_lo/spec/lo; } >build/corners.txt
	mv build/corners.txt records/corners.txt

wake: tools netlist core
	@mkdir -p records
	{ echo "# written by make wake at $$(git rev-parse --short HEAD), $(RECORD_VIEWS)"; \
	  signoff sim $(CONFIG) wake --corner tt_1v20_27,ss_1v14_m40,ff_1v26_85 --at force=0,1; \
	  signoff sim $(CONFIG) recovery --corner tt_1v20_27,ss_1v14_m40,ff_1v26_85 --out build/signoff/recovery; \
	  $(PYTHON) -m benches.records log recovery build/signoff/recovery/spec/recovery; } 2>&1 | tee build/wake.txt
	mv build/wake.txt records/wake.txt

# the tester's sweep of all eight codes on transistors, one output folder per condition. signoff's
# summary line shortens the figures, so the record is made from the run's own output, and a failed
# run leaves no record.
trim: tools netlist core
	@mkdir -p records build
	signoff sim $(CONFIG) trim --corner $(CORNER) $(foreach setting,$(AT),--at $(setting)) \
	  --out build/signoff/trim_$(TRIM_TAG) 2>&1 | tee build/trim_$(TRIM_TAG).log
	{ echo "# written by make trim at $$(git rev-parse --short HEAD), $(RECORD_VIEWS)"; \
	  $(PYTHON) -m benches.records trim build/signoff/trim_$(TRIM_TAG)/spec/trim; } > build/trim_$(TRIM_TAG).txt
	mv build/trim_$(TRIM_TAG).txt records/trim_$(TRIM_TAG).txt
	cat records/trim_$(TRIM_TAG).txt

# block runs at the crossings of process, supply, temperature and passives, outside CI. A part is trimmed
# once, at 1.2 V and 27 C, and keeps its code, so the whole receiver runs at every crossing, and the blocker
# at one, with the code that the blocks testbench gives that crossing at 1.2 V and 27 C. Seven receivers
# run at once beside the blocker, and the record is written only when every run has passed.
CROSSED_RX_JOBS = 7

crossed: tools netlist core
	@mkdir -p records build/crossed
	{ echo "# written by make crossed at $$(git rev-parse --short HEAD), $(RECORD_VIEWS)"; \
	  for bench in blocks stability pd lo_pd; do signoff sim $(CROSSED) $$bench --corner $(CROSSINGS) -j $(CROSSED_JOBS); done; \
	  signoff sim $(CROSSED) lo --corner $(CROSSED_LO) --at flo2x=1.736e9,$(F_TOGGLE) -j $(CROSSED_JOBS) --out build/signoff/crossed_lo; \
	  for run in build/signoff/crossed_lo/spec/lo/*; do echo "lo $$(basename $$run): $$(tr '\n' ' ' <$$run/post.log)"; done; \
	  signoff sim $(CROSSED) blocks --corner $(CROSSINGS) --at vdd=1.2 --at temp=27 -j $(CROSSED_JOBS) \
	    --out build/signoff/crossed_codes | tee build/crossed/blocks_trim.txt; \
	  for crossing in $(subst $(comma), ,$(CROSSINGS)); do \
	    code=$$(sed -n "s/^blocks $$crossing [^:]*: code=\([0-7]\),.*/\1/p" build/crossed/blocks_trim.txt); \
	    [[ $$code =~ ^[0-7]$$ ]] || { echo "no code of $$crossing in build/crossed/blocks_trim.txt" >&2; exit 1; }; \
	    echo "$$crossing $$code"; done >build/crossed/codes.txt; \
	  echo "codes at 1.2 V and 27 C, kept at every supply and temperature: $$(sed 's/ /=/' build/crossed/codes.txt | tr '\n' ' ')"; \
	  status=0; \
	  signoff sim $(CROSSED) blocker --corner $(CROSSED_BLOCKER) --at code=$$(sed -n 's/^$(CROSSED_BLOCKER) //p' build/crossed/codes.txt) \
	    -j 1 --out build/signoff/crossed_blocker >build/crossed/blocker.txt 2>&1 & blocker=$$!; \
	  xargs -P $(CROSSED_RX_JOBS) -L 1 bash -c 'signoff sim $(CROSSED) rx --corner $$0 --at code=$$1 -j 1 \
	    --out build/signoff/crossed_rx/$$0 >build/crossed/rx_$$0.txt 2>&1' <build/crossed/codes.txt || status=1; \
	  wait $$blocker || status=1; \
	  for crossing in $(subst $(comma), ,$(CROSSINGS)); do cat build/crossed/rx_$$crossing.txt; done; \
	  cat build/crossed/blocker.txt; exit $$status; } 2>&1 | tee build/crossed.txt
	mv build/crossed.txt records/crossed.txt

# the image rejection under mismatch with mismatch left in one group of cells at a time, and in all;
# every other device of a group's netlists is drawn without it
ATTRIBUTION = attribution/quadrature.toml
GROUP_lo = lo_div2 lo_phase lo_driver sw_bias
GROUP_mixer = mixer bb_cap
GROUP_tia = tia
ATTRIBUTION_JOBS ?= 3

attribution: tools netlist core
	mkdir -p $(foreach group,lo mixer tia,build/attribution/$(group))
	$(foreach group,lo mixer tia,$(foreach cell,$(CELLS),$(if $(filter $(cell),$(GROUP_$(group))),cp build/netlist/$(cell).spice build/attribution/$(group)/;,$(PYTHON) -m benches.quiet build/netlist/$(cell).spice build/attribution/$(group)/$(cell).spice;)) \
	  $(if $(filter tia,$(GROUP_$(group))),cp build/extracted/tia_merged.spice build/attribution/$(group)/;,$(PYTHON) -m benches.quiet build/extracted/tia_merged.spice build/attribution/$(group)/tia_merged.spice;))
	for group in lo mixer tia; do \
	  signoff sim $(ATTRIBUTION) rx -D group=$$group --corner tt_1v20_27 --samples 8 -j $(ATTRIBUTION_JOBS) --out build/attribution/run_$$group; \
	done
	signoff sim $(CONFIG) rx --corner tt_1v20_27 --samples 8 -j $(ATTRIBUTION_JOBS) --out build/attribution/run_all
	$(PYTHON) -m benches.attribution build/attribution

# two-tone intercepts and blocker compression at the three corners, IIP2 in mismatch samples and harmonic
# rejection at the typical corner, each after trim. The eight IIP2 samples run first on every core, then
# the other runs one to a core, longest first; a failed run leaves no record. IIP2_RUNS=no takes the IIP2
# samples already in build/signoff/linearity/iip2.
LINEARITY_CORNERS = tt_1v20_27 ss_1v14_m40 ff_1v26_85
LINEARITY_RUNS = $(foreach bench,inband compression,$(foreach corner,$(LINEARITY_CORNERS),linearity_$(bench) $(corner))) \
  linearity_harmonics tt_1v20_27 $(foreach corner,$(LINEARITY_CORNERS),linearity_oob $(corner))
LINEARITY_FOLDERS = build/signoff/linearity/iip2/spec/linearity_iip2 \
  $(shell echo $(LINEARITY_RUNS) | xargs -n 2 | awk '{print "build/signoff/linearity/" $$1 "_" $$2 "/spec/" $$1}')
LINEARITY_SAMPLES = 8
LINEARITY_JOBS ?= 8
IIP2_RUNS ?= yes

linearity: tools netlist core
	@mkdir -p records build/linearity
	$(if $(filter no,$(IIP2_RUNS)),@echo "the IIP2 samples are taken from build/signoff/linearity/iip2",\
	signoff sim $(CONFIG) linearity_iip2 --corner tt_1v20_27 --samples $(LINEARITY_SAMPLES) -j $(LINEARITY_JOBS) \
	  --out build/signoff/linearity/iip2 2>&1 | tee build/linearity/iip2.txt)
	echo $(LINEARITY_RUNS) | xargs -n 2 -P $(LINEARITY_JOBS) bash -c 'signoff sim $(CONFIG) $$0 --corner $$1 --samples 0 -j 1 \
	  --out build/signoff/linearity/$$0_$$1 >build/linearity/$$0_$$1.txt 2>&1'
	{ echo "# written by make linearity at $$(git rev-parse --short HEAD), $(RECORD_VIEWS)"; \
	  cat build/linearity/iip2.txt; \
	  for run in $$(echo $(LINEARITY_RUNS) | xargs -n 2 | tr ' ' '_'); do cat build/linearity/$$run.txt; done; \
	  echo; echo "Each figure from its run's own output:"; echo; \
	  $(PYTHON) -m benches.records linearity $(LINEARITY_FOLDERS); \
	  for folder in $(LINEARITY_FOLDERS); do $(PYTHON) -m benches.records log $$(basename $$folder) $$folder; done; \
	} >build/linearity.txt
	mv build/linearity.txt records/linearity.txt

# doc/datasheet.rst and its plots, committed, from the last signoff run and the records; SIGNOFF may
# also name a signoff sim folder that holds every bench, and any missing or garbled input fails
SIGNOFF ?= build/signoff/temrix
TIA_SIGNOFF ?= build/signoff/tia
RECORDS ?= records
MODEL_RECORD ?= $(RECORDS)/model.txt

datasheet:
	$(PYTHON) -m doc.datasheet --signoff $(SIGNOFF) --tia-signoff $(TIA_SIGNOFF) --records $(RECORDS) \
	  --model $(MODEL_RECORD) --output doc/datasheet.rst

# the model's parameters at the three corners, at each process's supply and temperature ends and the
# test condition, and in seeded mismatch, then the population trim; a failed step leaves no record.
# OpenBLAS threads are pinned to one, because each model worker otherwise starts one per core for its
# small matrices and the population runs several times slower
MODEL_CORNERS = tt_1v20_27,ss_1v14_m40,ff_1v26_85
MODEL_SAMPLES = 16
MODEL_JOBS ?= 3

model: tools netlist core
	@mkdir -p records build
	{ echo "# written by make model at $$(git rev-parse --short HEAD), $(RECORD_VIEWS)"; \
	  signoff sim $(CONFIG) params params_noise recovery_model --corner $(MODEL_CORNERS) -j $(MODEL_JOBS); \
	  signoff sim $(CONFIG) params --corner $(MODEL_CORNERS) --at vdd=1.14,1.26 --at temp=-40,85 -j $(MODEL_JOBS); \
	  signoff sim $(CONFIG) params --corner $(MODEL_CORNERS) --at vdd=1.2 --at temp=27 -j $(MODEL_JOBS); \
	  signoff sim $(CONFIG) params --corner tt_1v20_27 --samples $(MODEL_SAMPLES) -j $(MODEL_JOBS); } 2>&1 | tee build/model.txt
	OPENBLAS_NUM_THREADS=1 $(PYTHON) -m benches.population_record build/model.txt --samples build/signoff/temrix.sim.params/spec/params \
	  --jobs $(MODEL_JOBS) | tee -a build/model.txt
	mv build/model.txt records/model.txt

clean:
	rm -rf build
