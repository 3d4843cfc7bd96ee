# RUNS OUTSIDE CI
# Each run prints its bench's figure line into build/sweeps/NAME.txt. The results, with the
# command that made them, are kept in doc/crossings.md and doc/design_review.rst.
SWEEP := signoff sim sweeps/sweeps.toml -j 2
SWEEPS := build/sweeps

.PHONY: review-runs gmin plain-resistors nulling well-leak crossings tmode brownout swing recovery model-fault wake-range

review-runs: gmin plain-resistors nulling well-leak tmode brownout swing recovery

$(SWEEPS):
	mkdir -p $@

# R5: f_low with gmin at 1e-12 and 1e-15
gmin: netlists layout | $(SWEEPS)
	for corner in tt ff_hot; do for gmin in 1e-12 1e-15; do \
	  $(SWEEP) bba_ac --corner $$corner -D gmin=$$gmin --out $(SWEEPS)/gmin_$${corner}_$$gmin \
	    | grep '^bba_ac' | sed "s/^/gmin=$$gmin /" || exit 1; \
	done; done | tee $(SWEEPS)/gmin.txt
	test $$(grep -c f_low_hz $(SWEEPS)/gmin.txt) -eq 4

# F4: the bias and detector resistors as plain resistors of the kit's value, which make noise
plain-resistors: netlists layout | $(SWEEPS)
	for cell in lw_bias lw_det; do \
	  sed "s/ sky130_fd_pr__res_xhigh_po / res_plain_$$cell /" build/netlist/$$cell.spice | sed '/^\.end$$/d' > $(SWEEPS)/$${cell}_plain.spice; \
	  sed "s/res_xhigh_plain/res_plain_$$cell/" sweeps/plain_res.spice >> $(SWEEPS)/$${cell}_plain.spice; \
	done
	{ $(SWEEP) bba_noise --corner ss_hot --out $(SWEEPS)/noise_kit | grep '^bba_noise' | sed 's/^/kit resistors /'; \
	  $(SWEEP) bba_noise --corner ss_hot -D bias=$(SWEEPS)/lw_bias_plain.spice -D detector=$(SWEEPS)/lw_det_plain.spice \
	    --out $(SWEEPS)/noise_plain | grep '^bba_noise' | sed 's/^/plain resistors /'; } | tee $(SWEEPS)/plain-resistors.txt
	test $$(grep -c in_uvrms $(SWEEPS)/plain-resistors.txt) -eq 2

# F3: the nulling device against 1/gm2, and the CM margin with it shorted by a wide device
nulling: netlists | $(SWEEPS)
	sed -E 's/^(XMZ_[PN]) (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__nfet_01v8 .*/\1 \2 vdd \4 \5 sky130_fd_pr__nfet_01v8 L=0.15 W=100 nf=10/' \
	  build/netlist/lw_bba.spice > $(SWEEPS)/lw_bba_shorted.spice
	test $$(grep -c '^XMZ_[PN] .* vdd .* W=100' $(SWEEPS)/lw_bba_shorted.spice) -eq 2
	for corner in tt ss_cold ss_hot ff_hot; do \
	  $(SWEEP) nulling --corner $$corner --schematic --out $(SWEEPS)/nulling_$$corner | grep '^nulling'; \
	  $(SWEEP) bba_loop --corner $$corner --schematic --out $(SWEEPS)/loop_$$corner | grep '^bba_loop'; \
	  $(SWEEP) bba_loop --corner $$corner --schematic -D amplifier=$(SWEEPS)/lw_bba_shorted.spice \
	    --out $(SWEEPS)/shorted_$$corner | grep '^bba_loop' | sed 's/^/nulling shorted /'; \
	done | tee $(SWEEPS)/nulling.txt
	test $$(grep -c pm_cm_deg $(SWEEPS)/nulling.txt) -eq 8

# F2: the pseudo-resistor p-well's diode to its deep n-well, on vdd and on vcm, at the hot corners.
# vpr, vcm and the output level come from bba_ac at the same corner. The pair alone is settled
# by a transient with the well on vdd; on vcm the diode's model stops ngspice's transient near zero
# bias, so the diode alone gives its current at the vcm - out offset, which bounds the shift.
# The drawn p-well of one pair, inside its n-well ring: 10.47 by 3.305 um.
WELL_AREA := 34.6
WELL_PERIMETER := 27.6
well-leak: netlists layout | $(SWEEPS)
	for corner in ff_hot ss_hot; do \
	  line=$$($(SWEEP) bba_ac --corner $$corner --out $(SWEEPS)/leak_ac_$$corner | grep '^bba_ac'); \
	  out=$$(echo "$$line" | grep -o 'out_cm_v=[0-9.]*' | cut -d= -f2); \
	  vcm=$$(echo "$$line" | grep -o 'vcm_v=[0-9.]*' | cut -d= -f2); \
	  vpr=$$(echo "$$line" | grep -o 'vpr_v=[0-9.]*' | cut -d= -f2); \
	  vdd=$$(grep -A3 "name = \"$$corner\"" sweeps/sweeps.toml | grep -o 'vdd = [0-9.]*' | cut -d' ' -f3); \
	  test -n "$$out" -a -n "$$vcm" -a -n "$$vpr" -a -n "$$vdd" || exit 1; \
	  $(SWEEP) well_leak --corner $$corner -D gmin=1e-15 --at well_area=$(WELL_AREA) --at well_perimeter=$(WELL_PERIMETER) \
	    --at well_v=$$vdd --at vpr_v=$$vpr --at out_v=$$out --out $(SWEEPS)/leak_vdd_$$corner | grep '^well_leak'; \
	  for well in $$vdd $$vcm; do \
	    $(SWEEP) well_diode --corner $$corner -D gmin=1e-15 --at well_area=$(WELL_AREA) --at well_perimeter=$(WELL_PERIMETER) \
	      --at well_v=$$well --at out_v=$$out --out $(SWEEPS)/diode_$${corner}_$$well | grep '^well_diode'; \
	  done; \
	done | tee $(SWEEPS)/well-leak.txt
	test $$(grep -c leak_pa $(SWEEPS)/well-leak.txt) -eq 6

# CROSSINGS
# Each block's shortest bench where the specification's ranges cross: slow and cold, fast and hot
# at the low supply, passives against transistors, and the poly resistors scaled by the kit's
# temperature coefficient, which ngspice drops (tc1 = -2.47e-3, tc2 = 2.7e-6 about 25 C, so
# 1.172 times at -40 C and 0.861 times at 85 C).
CROSS_CORNERS := ss_cold ff_hot_low_supply ff_passives_high ss_passives_low
CROSS_BENCHES := startup det bba_ac bba_loop cmp_hold
TC_RUNS := ss_cold ss_hot ff_hot
TC_BENCHES := startup det bba_ac bba_loop
CROSSINGS := $(foreach corner,$(CROSS_CORNERS),$(foreach bench,$(CROSS_BENCHES),$(SWEEPS)/crossings/$(corner).$(bench).txt)) \
  $(foreach corner,$(TC_RUNS),$(foreach bench,$(TC_BENCHES),$(SWEEPS)/crossings/tc_$(corner).$(bench).txt))

crossings: $(CROSSINGS)
	cat $^ > $(SWEEPS)/crossings.txt
	@cat $(SWEEPS)/crossings.txt

$(SWEEPS)/crossings/%.txt: netlists layout
	@mkdir -p $(@D)
	corner=$(word 1,$(subst ., ,$*)); bench=$(word 2,$(subst ., ,$*)); variant=""; \
	case $$corner in tc_*) \
	  corner=$${corner#tc_}; case $$corner in *cold) scale=1.172;; *) scale=0.861;; esac; \
	  for cell in lw_bias lw_det; do \
	    python3 sweeps/scale_res.py build/netlist/$$cell.spice $$scale > $(SWEEPS)/crossings/$$cell.$*.spice || exit 1; \
	  done; \
	  variant="-D bias=$(SWEEPS)/crossings/lw_bias.$*.spice -D detector=$(SWEEPS)/crossings/lw_det.$*.spice";; \
	esac; \
	$(SWEEP) -j 1 $$bench --corner $$corner $$variant --out $(SWEEPS)/crossings/$*.run > $(SWEEPS)/crossings/$*.log 2>&1; \
	grep "^$$bench " $(SWEEPS)/crossings/$*.log | sed "s/^/$* /" > $@.part && test -s $@.part && mv $@.part $@ \
	  || { tail -3 $(SWEEPS)/crossings/$*.log; exit 1; }

# R9 AND POWER-ON RESET
# Test-mode entry and exit with the pins at 0.4 V (about the detector level) and 0.6 V; supply
# dips to 0.3, 0.5 and 0.8 V for 1 ms, and slow decays over 50 ms to 0 and to 0.5 V.
tmode: netlists layout | $(SWEEPS)
	for level in 0.4 0.6; do \
	  $(SWEEP) tmode --corner tt --at pin_level=$$level --out $(SWEEPS)/tmode_$$level | grep '^tmode'; \
	done | tee $(SWEEPS)/tmode.txt
	test $$(grep -c exit_recovery_ms $(SWEEPS)/tmode.txt) -eq 2

BROWNOUTS := 0.3:0.001 0.5:0.001 0.8:0.001 0:50 0.5:50
brownout: netlists layout | $(SWEEPS)
	for corner in tt ss_cold ff_hot; do for dip in $(BROWNOUTS); do \
	  $(SWEEP) brownout --corner $$corner --at dip_v=$${dip%:*} --at fall_ms=$${dip#*:} \
	    --out $(SWEEPS)/brownout_$${corner}_$${dip/:/_} | grep '^brownout'; \
	done; done | tee $(SWEEPS)/brownout.txt
	test $$(grep -c por_restarted $(SWEEPS)/brownout.txt) -eq 15

# R8: 50 ms of Manchester zeros at the 20 mV carrier's -40 C step on the test pins (the CI bench, every corner)
swing: netlists layout | $(SWEEPS)
	for corner in tt ss_cold ss_hot ff_hot; do \
	  $(SWEEP) swing --corner $$corner --out $(SWEEPS)/swing_$$corner | grep '^swing'; \
	done | tee $(SWEEPS)/swing.txt
	test $$(grep -c vg_drift_mv $(SWEEPS)/swing.txt) -eq 4

# F5: a weak frame on the test path after 50 ms of Manchester zeros at a 300 mV carrier's step
recovery: netlists layout | $(SWEEPS)
	$(SWEEP) recovery --corner tt --out $(SWEEPS)/recovery | grep '^recovery' | tee $(SWEEPS)/recovery.txt
	grep -q 'bit_errors=' $(SWEEPS)/recovery.txt

# WAKE RANGE
# The wake bench over the carrier amplitudes at three corners, and the overload bench at every corner at the
# step of a 1 V carrier, each one run of the CI configuration; `make -j 6 wake-range` runs them side by side.
RANGE_MV := 5 7 10 20 50 100 300 1000
RANGE_CORNERS := tt ss_cold ff_hot
RANGE_RUNS := $(foreach corner,$(RANGE_CORNERS),$(foreach mv,$(RANGE_MV),$(SWEEPS)/wake-range/wake.$(corner).$(mv).txt)) \
  $(foreach corner,tt ss_cold ss_hot ff_hot,$(SWEEPS)/wake-range/overload.$(corner).1000.txt)

wake-range: $(RANGE_RUNS)
	cat $^ > $(SWEEPS)/wake-range.txt
	@cat $(SWEEPS)/wake-range.txt

$(SWEEPS)/wake-range/%.txt: netlists layout model
	@mkdir -p $(@D)
	bench=$(word 1,$(subst ., ,$*)); corner=$(word 2,$(subst ., ,$*)); mv=$(word 3,$(subst ., ,$*)); \
	signoff sim signoff/lugwake.toml $$bench --corner $$corner --at carrier_mv=$$mv --out $(SWEEPS)/wake-range/$*.run \
	  > $(SWEEPS)/wake-range/$*.log 2>&1; \
	grep "^$$bench $$corner" $(SWEEPS)/wake-range/$*.log > $@.part && test -s $@.part && mv $@.part $@ \
	  || { tail -3 $(SWEEPS)/wake-range/$*.log; exit 1; }

# THE DETECTOR FAULT IN THE MODEL
# model_check at tt on the receiver as it is, then on a copy with the follower-body patch applied; the
# model takes its detector law from the patched circuit, so its amplitude must fall with the chain's.
MODEL_FAULT := $(SWEEPS)/model_fault
model-fault: netlists layout model | $(SWEEPS)
	rm -rf $(MODEL_FAULT) && mkdir -p $(MODEL_FAULT)/build
	tar --exclude=./build --exclude=./.git -cf - . | tar -xf - -C $(MODEL_FAULT)
	cp -r build/layout build/model $(MODEL_FAULT)/build/
	cd $(MODEL_FAULT) && patch -p1 < tests/faults/det_follower_body_on_vss.patch && $(MAKE) -s netlists
	{ signoff sim signoff/lugwake.toml model_check --corner tt --out $(SWEEPS)/model_clean | grep '^model_check' | sed 's/^/as built /'; \
	  cd $(MODEL_FAULT) && signoff sim signoff/lugwake.toml model_check --corner tt --out build/run | grep '^model_check' \
	    | sed 's/^/follower body on vss /'; } | tee $(SWEEPS)/model-fault.txt
	test $$(grep -c model_mv $(SWEEPS)/model-fault.txt) -eq 2
