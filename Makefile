PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all install test model signoff gate-route crossings clean

all: install

install:
	$(PYTHON) -m pip install --quiet ".[test]"

test:
	$(PYTHON) -m pytest -q tests

# behavioural model, compiled by openvaf for the sign-off's model bench
model:
	mkdir -p build/model && rm -f build/model/lna.osdi
	openvaf model/lna.va -o build/model/lna.osdi

signoff: layout model
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# least K against the m2 gate route inductance, on a patched copy
ROUTE_INDUCTANCE ?= 1f,50p,100p,150p
gate-route:
	sh studies/study.sh --strict rollett,k_min_60ghz,delta_max_60ghz gate_route sp tt,ss_hot,ss_cold,ff_cold \
	    k_min,k_min_60ghz \
	    --at route_inductance=$(ROUTE_INDUCTANCE)

# variants of the design on patched copies, whose rows may fail
TWO_TONE_STUDIES := study-two_tone_1ps study-two_tone_reltol study-two_tone_2mhz study-two_tone_40mhz study-two_tone_ideal_supply \
	study-two_tone_bias_held study-two_tone_gate_held
STUDIES := study-no_gate_bypass study-first_gate_loop study-first_input_match \
	study-release1_input study-divider_070 study-release1_output study-no_supply_decap \
	study-undamped_decap study-small_decap study-model_shorted_drain study-reference_line \
	study-release3_output study-one_end_gate \
	study-model_step_10ps study-model_step_2p5ps study-model_step_1p25ps \
	$(TWO_TONE_STUDIES) study-two_tone_levels study-two_tone_reltol_levels \
	study-wake_half_step study-stress_half_step study-stress_long_tone \
	study-no_input_switch study-input_switch_200um study-release4_input_match study-no_casb_switch \
	study-input_switch_swing study-clamp_on_enb
BONDS := --at vdd_bond=0,1n --at vss_bond=0.1n,0.3n
.PHONY: studies $(STUDIES)

study-no_gate_bypass:
	sh studies/study.sh no_gate_bypass sp tt,ff_cold s21_db,k_min,k_min_60ghz

study-first_gate_loop:
	sh studies/study.sh first_gate_loop sp tt,ff_cold s21_db,k_min,k_min_60ghz --at vdd_bond=0 --at vss_bond=0

study-first_input_match:
	sh studies/study.sh first_input_match sp tt s21_db,s11_band_db

study-release1_input: layout
	sh studies/study.sh --extracted release1_input sp tt,ss_cold s21_db,s11_band_db,k_min

study-divider_070:
	sh studies/study.sh divider_070 op tt,ss_cold v_x,headroom_m1_v

study-release1_output:
	sh studies/study.sh release1_output sp tt,ff_cold s21_db,s21_vdd_bond_shift_db $(BONDS)

study-no_supply_decap:
	sh studies/study.sh no_supply_decap sp tt,ff_cold s21_db,k_min,k_min_60ghz $(BONDS)

study-undamped_decap:
	sh studies/study.sh undamped_decap sp tt,ff_cold s21_db,k_min,k_min_60ghz $(BONDS)

study-small_decap: layout
	sh studies/study.sh --extracted small_decap sp tt,ss_cold s21_db,k_min $(BONDS)

study-model_shorted_drain: layout
	sh studies/study.sh --extracted model_shorted_drain model tt s21_error_db,s11_band_error_db,nf_band_error_db

study-reference_line:
	sh studies/study.sh reference_line sp tt,ff_cold k_min,k_min_60ghz \
	    --at reference_return=0,1 --at vdd_bond=1n --at vss_bond=0.3n

study-release3_output:
	sh studies/study.sh release3_output sp tt,ff_cold s21_db,s22_band_db

study-one_end_gate: layout
	sh studies/study.sh --extracted one_end_gate noise tt,ss_hot,ss_cold,ff_cold nf_band_db

MODEL_STEP_FIGURES := compression_at_minus_10_dbm_db,p1db_dbm,iip3_cubic_dbm,iip3_dbm

# s21 and noise figure without sg, with it at 200 um, and before the match was recentred
INPUT_SWITCH_CORNERS := tt,ss_hot,ss_cold,ff_cold
study-no_input_switch: layout
	sh studies/study.sh --layout no_input_switch sp $(INPUT_SWITCH_CORNERS) s21_db,s11_band_db
	sh studies/study.sh --layout no_input_switch noise $(INPUT_SWITCH_CORNERS) nf_band_db

study-input_switch_200um: layout
	sh studies/study.sh --layout input_switch_200um sp $(INPUT_SWITCH_CORNERS) s21_db,s11_band_db
	sh studies/study.sh --layout input_switch_200um noise $(INPUT_SWITCH_CORNERS) nf_band_db

study-release4_input_match: layout
	sh studies/study.sh --extracted release4_input_match sp $(INPUT_SWITCH_CORNERS) s21_db,s11_band_db
	sh studies/study.sh --extracted release4_input_match noise $(INPUT_SWITCH_CORNERS) nf_band_db

# swing of g1 in power-down with +5 dBm against the width of sg, on the schematic
study-input_switch_swing:
	sh studies/study.sh input_switch_100um stress tt,ss_hot,ff_cold stress_max_v,m1_vgs_v --at enable=0 --at tone_dbm=5
	sh studies/study.sh input_switch_200um stress tt,ss_hot,ff_cold stress_max_v,m1_vgs_v --at enable=0 --at tone_dbm=5

study-clamp_on_enb:
	sh studies/study.sh clamp_on_enb edges tt,ff_cold edge_stress_max_v,wake_stress_v

study-no_casb_switch:
	sh studies/study.sh no_casb_switch entry tt,ff_cold entry_charge_ratio,entry_charge_nc

study-model_step_10ps:
	sh studies/study.sh model_step_10ps model tt,ff_cold $(MODEL_STEP_FIGURES)

study-model_step_2p5ps:
	sh studies/study.sh model_step_2p5ps model tt,ff_cold $(MODEL_STEP_FIGURES)

study-model_step_1p25ps:
	sh studies/study.sh model_step_1p25ps model tt $(MODEL_STEP_FIGURES)

# two-tone check on a patched copy, the transistors against the model fitted on the same copy
$(TWO_TONE_STUDIES):
	sh studies/two_tone_study.sh $(@:study-%=%)

# the transistors' two tones 5 dB below and above the check's level, on the
# project and on the copy of the tolerance study
LEVELS_RUN = signoff sim studies/two_tone.toml two_tone --corner tt --schematic -j 2 --at tone_dbm=-35,-25
study-two_tone_levels:
	mkdir -p build/studies
	@$(LEVELS_RUN) > build/studies/two_tone_levels.log 2>&1; status=$$?; \
	cat build/studies/two_tone_levels.log; \
	[ $$(grep -c "^two_tone tt.*: iip3_dbm=-*[0-9]" build/studies/two_tone_levels.log) -eq 2 ] || exit 1; exit $$status

study-two_tone_reltol_levels: study-two_tone_reltol
	@(cd build/studies/two_tone_reltol && $(LEVELS_RUN)) > build/studies/two_tone_reltol_levels.log 2>&1; status=$$?; \
	cat build/studies/two_tone_reltol_levels.log; \
	[ $$(grep -c "^two_tone tt.*: iip3_dbm=-*[0-9]" build/studies/two_tone_reltol_levels.log) -eq 2 ] || exit 1; exit $$status

study-wake_half_step:
	sh studies/study.sh wake_half_step wake tt,ss_hot off_current_ua,wake_up_ns,wake_up_01_ns

study-stress_half_step:
	sh studies/study.sh stress_half_step stress ff_cold stress_max_v,vgs_max_v,vgd_max_v,vds_max_v --at enable=1,0

study-stress_long_tone:
	sh studies/study.sh stress_long_tone stress tt,ff_cold stress_max_v,vds_max_v --at enable=0

# one after another, so that a study never takes more than two cores
studies:
	@status=0; for target in gate-route $(STUDIES); do $(MAKE) --no-print-directory $$target || status=1; done; exit $$status

clean:
	rm -rf build .pytest_cache

# crossings of the sign-off corners, run once outside CI
CROSSINGS := tt_low_hot tt_high_cold ff_low_hot \
	ss_lowrc_low_hot ss_lowrc_low_cold ss_lowrc_high_hot ss_lowrc_high_cold \
	ff_highrc_low_hot ff_highrc_low_cold ff_highrc_high_hot ff_highrc_high_cold
CROSSING_BENCHES := op sp noise power
# the off current binds where the process is fast and the junctions hot
WAKE_CROSSINGS := ff_low_hot ff_highrc_low_hot ff_highrc_high_hot
crossings: layout model
	mkdir -p build/studies
	@status=0; for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	    signoff sim studies/crossings.toml $$bench --corner $$corner || status=1; \
	done; done > build/studies/crossings.log 2>&1; \
	for corner in $(WAKE_CROSSINGS); do \
	    signoff sim studies/crossings.toml wake --corner $$corner >> build/studies/crossings.log 2>&1 || status=1; \
	done; \
	cat build/studies/crossings.log; exit $$status

# input level at which a device first reaches its limit, amplifying and in
# power-down, on the extracted leaves, once outside CI; signoff sim exits 1 for
# the rows that the larger tones miss, so the summary checks that every run
# printed its figure. thin-oxide devices are held to 2.0 V and sg to 5.0 V
ABSOLUTE_MAX_CORNERS ?= tt,ss_hot,ss_cold,ff_cold
ABSOLUTE_MAX_LEVELS ?= $(shell seq -s, -8 2 10)
ABSOLUTE_MAX_NETLIST ?=
.PHONY: absolute-max
absolute-max: model $(if $(ABSOLUTE_MAX_NETLIST),,layout)
	mkdir -p build/studies
	@for corner in $$(echo $(ABSOLUTE_MAX_CORNERS) | tr , ' '); do \
	    signoff sim signoff/lna.toml stress --corner $$corner $(ABSOLUTE_MAX_NETLIST) -j 8 \
	        --at enable=1,0 --at tone_dbm=$(ABSOLUTE_MAX_LEVELS) --out build/studies/absolute_max.$$corner; \
	done > build/studies/absolute_max.log 2>&1; \
	{ $(PYTHON) -m rfmeasure.absolute_max build/studies/absolute_max.log --corners $(ABSOLUTE_MAX_CORNERS) \
	      --levels=$(ABSOLUTE_MAX_LEVELS) && \
	  echo "input switch sg, 5.0 V:" && \
	  $(PYTHON) -m rfmeasure.absolute_max build/studies/absolute_max.log --corners $(ABSOLUTE_MAX_CORNERS) \
	      --levels=$(ABSOLUTE_MAX_LEVELS) --figure thick_stress_max_v --limit 5.0; } > build/studies/absolute_max.txt 2>&1; \
	status=$$?; cat build/studies/absolute_max.txt; exit $$status

# drawn leaves, each from its own script on the kit's device generators, with its lef abstract
LEAVES := lna_core cascode_bias output_match supply_decap
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
.PHONY: layout layout-plot $(LEAVES:%=layout-%)
layout: $(LEAVES:%=layout-%)
	@grep "gate route" build/layout/lna_core.log

$(LEAVES:%=layout-%): layout-%:
	mkdir -p build/layout && rm -f build/layout/$*.gds build/layout/$*.lef
	$(MAGIC) layout/$*.tcl < /dev/null > build/layout/$*.log 2>&1
	@test -s build/layout/$*.gds -a -s build/layout/$*.lef || { tail -20 build/layout/$*.log; exit 1; }

layout-plot: layout
	$(or $(PYTHON_EXE),python3) layout/plot.py

# model cards of lna.va at each sign-off corner, one model bench run a corner
# the extracted leaves by default, NETLIST=--schematic for the schematic
# signoff sim exits 1 when any row of the bench misses, a listed one too, so a
# card is written from every run and only a run that left no parameters fails
NETLIST ?=
MODEL_CORNERS := tt ss_hot ss_cold ff_cold
.PHONY: model-cards
model-cards: model $(if $(NETLIST),,layout)
	mkdir -p build/model/cards
	@status=0; for corner in $(MODEL_CORNERS); do \
	    rm -f build/model/cards/$$corner.spice; \
	    command="signoff sim signoff/lna.toml model --corner $$corner -j 1 $(NETLIST)"; \
	    $$command; \
	    $(PYTHON) -m rfmeasure.card --dir build/signoff/lna.sim.model/spec/model/$$corner \
	        --corner $$corner --command "$$command" --out build/model/cards/$$corner.spice || status=1; \
	done; exit $$status

# two-port data of the lna at each sign-off corner, for board simulation
TOUCHSTONE_CORNERS := tt ss_hot ss_cold ff_cold
.PHONY: touchstone
touchstone: layout
	mkdir -p build/touchstone
	@status=0; for corner in $(TOUCHSTONE_CORNERS); do \
	    rm -f build/touchstone/cacao_tank_$$corner.s2p; \
	    { signoff sim signoff/lna.toml sp --corner $$corner -j 1 && \
	      $(PYTHON) -m rfmeasure.touchstone --dir build/signoff/lna.sim.sp/spec/sp/$$corner \
	          --corner $$corner --out build/touchstone/cacao_tank_$$corner.s2p; } || status=1; \
	done; exit $$status

# two tones of -30 dBm on the transistors against the fitted cubic, once at tt
.PHONY: two-tone
two-tone: model $(if $(NETLIST),,layout)
	mkdir -p build/studies
	@{ signoff sim studies/two_tone.toml two_tone --corner tt -j 2 $(NETLIST) && \
	   signoff sim signoff/lna.toml model --corner tt -j 2 $(NETLIST); } > build/studies/two_tone.log 2>&1; status=$$?; \
	cat build/studies/two_tone.log; \
	[ $$status -eq 0 ] || exit $$status; \
	$(PYTHON) studies/two_tone.py build/signoff/two_tone.sim.two_tone/spec/values.csv \
	    build/signoff/lna.sim.model/spec/values.csv > build/studies/two_tone.check 2>&1; status=$$?; \
	cat build/studies/two_tone.check | tee -a build/studies/two_tone.log; exit $$status

# plots of the datasheet, from the run folders of make signoff
.PHONY: plots
plots:
	$(PYTHON) doc/plots.py build/signoff/lna/spec
