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
