# Sizing tables: gm/ID sweeps, the starved stage's delay tables and the pulser switch's triode
# table (see sizing/*.sp, sizing/tables.py); sizing/size_blocks.py reads them (make sizes).
# Included from the top Makefile; every recipe runs from the project root.
# Each deck is one ngspice process; the project allows two at once, so run with -j2 at most.

SIZING_DIR   := sizing
SIZING_OUT   := build/sizing
SIZING_NGSPICE ?= ngspice
SIZING_PY    ?= python3

SIZING_GMID_DAT := $(SIZING_OUT)/gmid_nfet.dat $(SIZING_OUT)/gmid_pfet.dat \
                   $(foreach c,ss_cold ff_hot,$(SIZING_OUT)/gmid_nfet_$(c).dat $(SIZING_OUT)/gmid_pfet_$(c).dat)
SIZING_DELAY_DAT := $(SIZING_OUT)/delay_n.dat $(SIZING_OUT)/delay_pgen.dat \
                    $(SIZING_OUT)/delay_n_ss_cold.dat $(SIZING_OUT)/delay_pgen_ss_cold.dat
SIZING_TRIODE_DAT := $(SIZING_OUT)/triode_nfet.dat

.PHONY: tables
tables: $(SIZING_GMID_DAT) $(SIZING_DELAY_DAT) $(SIZING_TRIODE_DAT)
	$(SIZING_PY) $(SIZING_DIR)/tables.py > $(SIZING_OUT)/summary.txt
	@cat $(SIZING_OUT)/summary.txt

$(SIZING_OUT):
	mkdir -p $@

# Each deck writes two tables. The old ones are removed first, so a deck that stops early leaves
# a missing file (which tables.py refuses), never a stale one. ngspice -b can end with status 0
# after a failed control command, so its log is also searched for errors.
# The BSIM4 model check writes its warnings (such as a negative Eta0 in one of the kit's PMOS
# length bins) to bsim4v5.out in the working directory; that file is moved next to the log.
# Under make -j2 the two running decks share that file, so its name may point at the wrong deck.
define sizing_run
	rm -f $(2)
	$(SIZING_NGSPICE) -b $(1) > $(SIZING_OUT)/$(notdir $(basename $(1))).log 2>&1 || \
	  { tail -20 $(SIZING_OUT)/$(notdir $(basename $(1))).log; exit 1; }
	@if [ -f bsim4v5.out ]; then mv bsim4v5.out $(SIZING_OUT)/$(notdir $(basename $(1))).bsim4v5.out; fi
	@if grep -n -i -E '^ *error|no such (vector|variable)|failed' \
	    $(SIZING_OUT)/$(notdir $(basename $(1))).log; then \
	  echo "$(1): errors in $(SIZING_OUT)/$(notdir $(basename $(1))).log"; rm -f $(2); exit 1; fi
	@for f in $(2); do test -s $$f || { echo "$(1): $$f not written"; exit 1; }; done
endef

$(SIZING_OUT)/gmid_nfet.dat: $(SIZING_DIR)/gmid.sp $(SIZING_DIR)/gmid_body.inc | $(SIZING_OUT)
	$(call sizing_run,$<,$(SIZING_OUT)/gmid_nfet.dat $(SIZING_OUT)/gmid_pfet.dat)
$(SIZING_OUT)/gmid_pfet.dat: $(SIZING_OUT)/gmid_nfet.dat
	@test -s $@

$(SIZING_OUT)/gmid_nfet_%.dat: $(SIZING_DIR)/gmid_%.sp $(SIZING_DIR)/gmid_body.inc | $(SIZING_OUT)
	$(call sizing_run,$<,$(SIZING_OUT)/gmid_nfet_$*.dat $(SIZING_OUT)/gmid_pfet_$*.dat)
$(SIZING_OUT)/gmid_pfet_%.dat: $(SIZING_OUT)/gmid_nfet_%.dat
	@test -s $@

# The delay decks (one transient each, about 30 s at tt and 45 s at ss_cold on one thread): a
# control deck that sets the kit's compatibility mode, then sources the corner's circuit.
$(SIZING_OUT)/delay_n.dat: $(SIZING_DIR)/delay.sp $(SIZING_DIR)/delay_tt.cir $(SIZING_DIR)/delay_body.inc | $(SIZING_OUT)
	$(call sizing_run,$<,$(SIZING_OUT)/delay_n.dat $(SIZING_OUT)/delay_pgen.dat)
$(SIZING_OUT)/delay_pgen.dat: $(SIZING_OUT)/delay_n.dat
	@test -s $@

$(SIZING_OUT)/delay_n_ss_cold.dat: $(SIZING_DIR)/delay_ss_cold.sp $(SIZING_DIR)/delay_ss_cold.cir \
                                   $(SIZING_DIR)/delay_body.inc | $(SIZING_OUT)
	$(call sizing_run,$<,$(SIZING_OUT)/delay_n_ss_cold.dat $(SIZING_OUT)/delay_pgen_ss_cold.dat)
$(SIZING_OUT)/delay_pgen_ss_cold.dat: $(SIZING_OUT)/delay_n_ss_cold.dat
	@test -s $@

$(SIZING_OUT)/triode_nfet.dat: $(SIZING_DIR)/triode.sp | $(SIZING_OUT)
	$(call sizing_run,$<,$(SIZING_OUT)/triode_nfet.dat)

# The model check: the shifter at each locked corner with the BSIM4 parameter check on (signoff
# runs with it off). Each run has a folder of its own, so its bsim4v5.out is its own; a Fatal
# message stops the operating point, and size_blocks.py reports the messages by device.
MODELCHECK := tt:tt:27:1.8 ss_cold:ss:-40:1.62 ss_hot:ss:85:1.62 ff_cold:ff:-40:1.98 ff_hot:ff:85:1.98
MODELCHECK_DIR := $(SIZING_OUT)/modelcheck
MODELCHECK_LOGS := $(foreach c,$(MODELCHECK),$(MODELCHECK_DIR)/$(firstword $(subst :, ,$(c))).log)
tables: $(MODELCHECK_LOGS)

$(MODELCHECK_DIR)/%.log: $(SIZING_DIR)/modelcheck_body.inc cells/shifter.spice | $(SIZING_OUT)
	rm -rf $(MODELCHECK_DIR)/$* $@ $(MODELCHECK_DIR)/$*.bsim4v5.out
	mkdir -p $(MODELCHECK_DIR)/$*
	@set -- $(subst :, ,$(filter $*:%,$(MODELCHECK))); \
	printf '%s\n' "model check at $$1" ".lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $$2" \
	  ".temp $$3" ".param vdd=$$4" ".option num_threads=1" ".include $(CURDIR)/cells/shifter.spice" \
	  ".include $(CURDIR)/$(SIZING_DIR)/modelcheck_body.inc" ".end" > $(MODELCHECK_DIR)/$*/deck.sp
	@echo 'set ngbehavior=hsa' > $(MODELCHECK_DIR)/$*/.spiceinit
	-cd $(MODELCHECK_DIR)/$* && $(SIZING_NGSPICE) -b deck.sp > run.log 2>&1
	@touch $(MODELCHECK_DIR)/$*/bsim4v5.out
	cp $(MODELCHECK_DIR)/$*/bsim4v5.out $(MODELCHECK_DIR)/$*.bsim4v5.out
	cp $(MODELCHECK_DIR)/$*/run.log $@
