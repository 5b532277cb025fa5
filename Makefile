KIT := $(PDK_ROOT)/ihp-sg13g2
MAGIC := magic -dnull -noconsole -rcfile $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT := KLAYOUT_PATH=$(KIT)/libs.tech/klayout klayout -zz

CELLS := stage_bias npn_mirror npn_mirror4 npn_mirror2 npn_mirror_degen ref_mirror mirror_min mos_singles rings feed_resistor base_resistor decap passive_min
LIBRARY := $(wildcard lib/*.tcl)
KIT_CELLS := build/gds/kit/npn13G2.gds build/gds/kit/variants.stamp

# Cells that hold npn13G2 or MOS devices, which the ring-presence check reads. It must find none in the others.
RING_CELLS := stage_bias npn_mirror npn_mirror4 npn_mirror2 npn_mirror_degen ref_mirror mirror_min mos_singles rings
DEVICELESS := $(filter-out $(RING_CELLS),$(CELLS))

.PHONY: all test unit ring-check antenna signoff clean
.DELETE_ON_ERROR:

# Everything that signoff/ankerbias.toml names, so that make and signoff run are all a new user needs
all: $(CELLS:%=build/gds/%.gds) build/gds/stage_bias_nodiode.gds build/netlist/stage_bias_nodiode.spice \
	build/extracted/stage_bias_own.spice build/bench/dc_nodiode.sp build/bench/feed_nodiode.sp

# KIT DEVICES
build/gds/kit/npn13G2.gds: lib/kit_devices.py
	@mkdir -p $(@D)
	$(KLAYOUT) -r $< -rd out=$@ > build/kit_devices.log 2>&1 || { cat build/kit_devices.log; exit 1; }

# rppd_resistor and cmim_array make their sizes on demand; a changed writer clears them
build/gds/kit/variants.stamp: lib/kit_devices.py
	@mkdir -p $(@D)
	rm -f build/gds/kit/rppd_* build/gds/kit/rhigh_* build/gds/kit/cmim_* build/gds/kit/dantenna_*
	touch $@

# CELLS
build/gds/%.gds: cells/%.tcl $(LIBRARY) $(KIT_CELLS)
	@mkdir -p build/log $(@D)
	ANKERBIAS_RUN=$< $(MAGIC) lib/batch.tcl < /dev/null > build/log/$*.log 2>&1 || { tail -20 build/log/$*.log; exit 1; }

# ref_mirror and the block draw the same MOS chain
build/gds/ref_mirror.gds build/gds/stage_bias.gds build/gds/stage_bias_nodiode.gds: cells/mos_chain.tcl

# mos_singles and the block take their lone devices' sizes from one table
build/gds/mos_singles.gds build/gds/stage_bias.gds build/gds/stage_bias_nodiode.gds: cells/lone_devices.tcl

# The block's netlist with R and C. Magic's resistance extraction stops on signal 11 at any diode, so signoff
# extracts a copy of the layout without the antenna diode on PD against the schematic without it, and the diode's
# line goes back into the extracted netlist. signoff's pex check judges the result against the whole schematic.
build/gds/stage_bias_nodiode.gds: cells/stage_bias.tcl $(LIBRARY) $(KIT_CELLS)
	@mkdir -p build/log $(@D)
	ANKERBIAS_WITHOUT_DIODE=1 ANKERBIAS_RUN=$< $(MAGIC) lib/batch.tcl < /dev/null > build/log/stage_bias_nodiode.log 2>&1 \
		|| { tail -20 build/log/stage_bias_nodiode.log; exit 1; }

build/netlist/stage_bias_nodiode.spice: netlist/stage_bias.spice
	@mkdir -p $(@D)
	grep -q '^XDA GND PD dantenna w=4u l=4u$$' $< || { echo "$<: no antenna diode XDA"; exit 1; }
	sed -e '/^XDA GND PD dantenna /d' -e 's/^\.subckt stage_bias /.subckt stage_bias_nodiode /' $< > $@

build/extracted/stage_bias_own.spice: build/gds/stage_bias_nodiode.gds build/netlist/stage_bias_nodiode.spice
	signoff extract signoff/ankerbias.toml stage_bias_nodiode > build/log/stage_bias_own.log 2>&1 || { cat build/log/stage_bias_own.log; exit 1; }
	grep -qi '^\.subckt stage_bias_nodiode ' build/extracted/stage_bias_nodiode.spice || { echo "no subcircuit stage_bias_nodiode"; exit 1; }
	awk 'tolower($$1) == ".subckt" && tolower($$2) == "stage_bias_nodiode" { $$2 = "stage_bias" } \
		tolower($$1) == ".ends" && !done { print "XDA GND PD dantenna w=4u l=4u"; done = 1; if (NF > 1) $$2 = "stage_bias" } { print }' \
		build/extracted/stage_bias_nodiode.spice > $@.part
	grep -c '^XDA ' $@.part | grep -qx 1 || { echo "the diode's line did not go in once"; exit 1; }
	mv $@.part $@

# TESTS
unit: $(KIT_CELLS) build/gds/feed_resistor.gds build/gds/base_resistor.gds build/gds/decap.gds build/gds/rings.gds \
	build/gds/npn_mirror_degen.gds build/rf/npn_mirror_degen.txt build/extracted/stage_bias_own.spice build/rf/stage_bias.txt
	tclsh tests/run.tcl

# The ring-presence check on every cell of the library. Each report lands in build/ring_presence/, and the log
# shows its first five failures and its last line. A cell without devices passes only when the check's one
# complaint is that it found none.
RING_CHECK = $(KLAYOUT) -r lib/ring_presence.py -rd gds=build/gds/$$cell.gds -rd expected=tests/cases/ring_presence_expected.txt \
	> build/ring_presence/$$cell.txt 2>&1
NO_DEVICES := FAIL no devices: the layout holds no npn13G2 emitter and no MOS gate

ring-check: $(CELLS:%=build/gds/%.gds)
	@mkdir -p build/ring_presence
	@status=0; for cell in $(RING_CELLS); do \
		$(RING_CHECK) || status=1; \
		grep '^FAIL' build/ring_presence/$$cell.txt | head -n 5; tail -n 1 build/ring_presence/$$cell.txt; \
	done; \
	for cell in $(DEVICELESS); do \
		$(RING_CHECK) && status=1; \
		if [ "$$(grep '^FAIL' build/ring_presence/$$cell.txt)" = "$(NO_DEVICES)" ]; then \
			echo "ring_presence $$cell: no npn13G2 or MOS devices, as the cell is listed"; \
		else status=1; tail -n 5 build/ring_presence/$$cell.txt; fi; \
	done; exit $$status

# ANTENNA RULES
# signoff runs no antenna rules, so make antenna runs the kit's KLayout DRC runner in antenna-only mode
# (run_drc.py --antenna_only) on the block with its antenna diode, in build/antenna. lib/antenna_check.py reads the
# report that it writes and prints one line with the violations per rule. It fails on any violation, on a missing,
# empty or unreadable report, on a report without every category of the kit's antenna deck, and when the runner
# exits non-zero or runs past ANTENNA_TIMEOUT seconds.
ANTENNA_TIMEOUT ?= 600

antenna: build/gds/stage_bias.gds lib/antenna_check.py
	rm -rf build/antenna
	python3 lib/antenna_check.py --gds build/gds/stage_bias.gds --top stage_bias --run-dir build/antenna --timeout $(ANTENNA_TIMEOUT)

signoff: all
	@start=$$(date +%s); status=0; signoff run signoff/ankerbias.toml || status=$$?; \
	echo "signoff run took $$(( $$(date +%s) - start )) s"; exit $$status

test:
	$(MAKE) unit
	$(MAKE) ring-check
	$(MAKE) antenna
	$(MAKE) signoff
	$(MAKE) feed-hand
	$(MAKE) open-own
	$(MAKE) feed-own
	$(MAKE) feed-ground
	$(MAKE) emitter-return

clean:
	rm -rf build

# RF PARASITICS
# R and L of the drawn array's stacks, plates and buses, from the measurements that its cell script writes beside
# the GDS, at the kit's typical resistances
build/rf/%.txt: build/gds/%.gds lib/rf_parasitics.py
	@mkdir -p $(@D)
	$(KLAYOUT) -r lib/rf_parasitics.py -rd gds=$< -rd spec=build/gds/$*.rf -rd out=$@ > build/rf/$*.log 2>&1 || { cat build/rf/$*.log; exit 1; }

# CHARACTERISATION
# The default simulates the extracted netlist, so NETLIST=--schematic is needed until the layout exists.
NETLIST ?=
CHAR := build/char

.PHONY: char-ref_mirror
char-ref_mirror: $(if $(NETLIST),,build/gds/ref_mirror.gds)
	@mkdir -p $(CHAR)
	signoff sim signoff/ankerbias.toml ref_mirror $(NETLIST) -j 4 --at temp=-40,27,125 --at vdd=3.0,3.3,3.6 --out $(CHAR)/ref_mirror_corners > $(CHAR)/ref_mirror_corners.txt 2>&1 || { cat $(CHAR)/ref_mirror_corners.txt; exit 1; }
	@cat $(CHAR)/ref_mirror_corners.txt
	signoff sim signoff/ankerbias.toml ref_mirror $(NETLIST) -j 4 --corner tt --samples 40 --out $(CHAR)/ref_mirror_mc > $(CHAR)/ref_mirror_mc.txt 2>&1 || { cat $(CHAR)/ref_mirror_mc.txt; exit 1; }
	@cat $(CHAR)/ref_mirror_mc.txt
	awk -f bench/sample_stats.awk $(CHAR)/ref_mirror_mc/spec/ref_mirror/tt_sample_*/run.log > $(CHAR)/ref_mirror_mc_stats.txt
	@cat $(CHAR)/ref_mirror_mc_stats.txt
	signoff sim signoff/ankerbias.toml ref_mirror $(NETLIST) -j 4 --corner tt --samples 300 --out $(CHAR)/ref_mirror_mc300 > $(CHAR)/ref_mirror_mc300.txt 2>&1 || { cat $(CHAR)/ref_mirror_mc300.txt; exit 1; }
	awk -f bench/sample_stats.awk $(CHAR)/ref_mirror_mc300/spec/ref_mirror/tt_sample_*/run.log > $(CHAR)/ref_mirror_mc300_stats.txt
	@cat $(CHAR)/ref_mirror_mc300_stats.txt

# The stage bias cell has no layout yet, so its benches run on the schematic. signoff sim exits 1 when a row
# misses, so a run counts as made when it prints a measured value for each of its rows.
.PHONY: char-stage_bias
char-stage_bias:
	@mkdir -p $(CHAR)
	@for bench in dc supply pd open feed loop startup; do \
		echo "signoff sim signoff/ankerbias.toml $$bench --schematic -j 4 --out $(CHAR)/stage_bias_$$bench"; \
		signoff sim signoff/ankerbias.toml $$bench --schematic -j 4 --out $(CHAR)/stage_bias_$$bench > $(CHAR)/stage_bias_$$bench.txt 2>&1; \
		grep '^row' $(CHAR)/stage_bias_$$bench.txt; \
		if ! grep -q '^row' $(CHAR)/stage_bias_$$bench.txt || grep -q '^row .*not measured' $(CHAR)/stage_bias_$$bench.txt; then \
			tail -n 20 $(CHAR)/stage_bias_$$bench.txt; exit 1; fi; \
	done
	awk -f bench/sample_stats.awk $(CHAR)/stage_bias_dc/spec/dc/tt_sample_*/run.log > $(CHAR)/stage_bias_dc_mc_stats.txt
	@cat $(CHAR)/stage_bias_dc_mc_stats.txt
	signoff sim signoff/ankerbias.toml pdstep --schematic -j 4 --at temp=-40,27,125 --at vdd=3.0,3.6 --out $(CHAR)/stage_bias_pdstep > $(CHAR)/stage_bias_pdstep.txt 2>&1 \
		|| { cat $(CHAR)/stage_bias_pdstep.txt; exit 1; }
	@grep -c '^pdstep .*qc_max_v=' $(CHAR)/stage_bias_pdstep.txt
	signoff sim signoff/ankerbias.toml loopstep --schematic --corner tt --at temp=27 --at vdd=3.3 --out $(CHAR)/stage_bias_loopstep \
		> $(CHAR)/stage_bias_loopstep.txt 2>&1 || { cat $(CHAR)/stage_bias_loopstep.txt; exit 1; }
	@grep '^loopstep' $(CHAR)/stage_bias_loopstep.txt
	tclsh bench/feed_hand.tcl tests/cases/reference_base_impedances.txt $(CHAR)/stage_bias_feed/spec/values.csv

# The stretch row iref_open on the last signoff run's own decks, with the npn13G2 thermal nodesets that signoff
# renames given back (signoff/pending, own:spec:iref_open_nodeset)
.PHONY: open-own
open-own:
	tclsh bench/open_own.tcl build/signoff/ankerbias/spec signoff/ankerbias.limits.toml build/open_own

# The rows zfeed and zin_b_positive on the last signoff run's own feed decks, with the nodesets given back in the
# same way (signoff/pending, ankerbias:spec:zfeed)
.PHONY: feed-own
feed-own:
	tclsh bench/open_own.tcl --feed build/signoff/ankerbias/spec signoff/ankerbias.limits.toml,signoff/ankerbias.toml build/feed_own

# ROWS ON THE LAYOUT AS DRAWN
# The dc and feed benches on stage_bias_nodiode, which signoff sim extracts from the layout with R and C also where
# it does not match the schematic. The block's own netlist comes from signoff extract, which refuses such a layout,
# so the layout faults npn_mirror_1to6 and feed_short_zfeed reach the rows iout and zfeed here and not through
# spec (signoff/pending, the tool: rows of those faults). The decks are bench/dc.sp and bench/feed.sp with the
# cell's name changed.
build/bench/%_nodiode.sp: bench/%.sp
	@mkdir -p $(@D)
	sed 's/ stage_bias$$/ stage_bias_nodiode/' $< > $@.part
	grep -q ' stage_bias_nodiode$$' $@.part || { echo "$<: no instance of stage_bias"; rm -f $@.part; exit 1; }
	mv $@.part $@

LAYOUT_ROWS := build/layout_rows
.PHONY: layout-iout layout-zfeed
layout-iout: build/gds/stage_bias_nodiode.gds build/netlist/stage_bias_nodiode.spice build/bench/dc_nodiode.sp
	rm -rf $(LAYOUT_ROWS)/dc && mkdir -p $(LAYOUT_ROWS)
	signoff sim signoff/ankerbias.toml dc_nodiode --corner tt --at temp=-40,27,125 --at vdd=3.0,3.3,3.6 --samples 0 -j 4 \
		--out $(LAYOUT_ROWS)/dc > $(LAYOUT_ROWS)/dc.txt 2>&1 || { tail -n 20 $(LAYOUT_ROWS)/dc.txt; exit 1; }
	tclsh bench/open_own.tcl --dc --bench dc_nodiode $(LAYOUT_ROWS)/dc/spec signoff/ankerbias.limits.toml $(LAYOUT_ROWS)/dc_own 4

layout-zfeed: build/gds/stage_bias_nodiode.gds build/netlist/stage_bias_nodiode.spice build/bench/feed_nodiode.sp
	rm -rf $(LAYOUT_ROWS)/feed && mkdir -p $(LAYOUT_ROWS)
	signoff sim signoff/ankerbias.toml feed_nodiode --corner tt --at temp=-40,27,125 --samples 0 -j 3 \
		--out $(LAYOUT_ROWS)/feed > $(LAYOUT_ROWS)/feed.txt 2>&1 || { tail -n 20 $(LAYOUT_ROWS)/feed.txt; exit 1; }
	tclsh bench/open_own.tcl --feed --bench feed_nodiode $(LAYOUT_ROWS)/feed/spec \
		signoff/ankerbias.limits.toml,signoff/ankerbias.toml $(LAYOUT_ROWS)/feed_own 3

# EXTRACTED AGAINST SCHEMATIC
# Copies of the block's extracted netlist with the wiring of some nets taken out (study/extracted/parasitic_copy.awk),
# each simulated with signoff sim at the condition where the figure that it explains falls:
#   NAME:WHAT:NETS:BENCH:CORNER:AT
PARASITIC_COPIES := \
	no_r:R:*:dc:tt:temp=27,vdd=3.3 \
	no_r_em:R:EM:dc:tt:temp=27,vdd=3.3 \
	no_r_gnd:R:GND:dc:tt:temp=27,vdd=3.3 \
	no_r_supply:R:*:supply:ss_wcs:temp=125 \
	no_r_em_supply:R:EM:supply:ss_wcs:temp=125 \
	no_r_gnd_supply:R:GND:supply:ss_wcs:temp=125 \
	no_r_vdd_supply:R:VDD:supply:ss_wcs:temp=125 \
	no_c_b:C:B:feed:sf_wcs:temp=-40 \
	no_c_pg:C:PG:startup:ss_wcs:temp=125

.PHONY: char-parasitics
char-parasitics: build/extracted/stage_bias_own.spice
	@mkdir -p $(CHAR)/parasitics
	@for copy in $(PARASITIC_COPIES); do \
		name=$$(echo "$$copy" | cut -d: -f1); what=$$(echo "$$copy" | cut -d: -f2); nets=$$(echo "$$copy" | cut -d: -f3); \
		bench=$$(echo "$$copy" | cut -d: -f4); corner=$$(echo "$$copy" | cut -d: -f5); \
		at=$$(echo "$$copy" | cut -d: -f6 | sed 's/^/--at /; s/,/ --at /g'); \
		dir=$(CHAR)/parasitics/$$name; rm -rf $$dir; mkdir -p $$dir; \
		awk -v what=$$what -v nets="$$nets" -f study/extracted/parasitic_copy.awk $< > $$dir/stage_bias.spice || exit 1; \
		signoff sim signoff/ankerbias.toml $$bench -D extracted=$$dir/stage_bias.spice --corner $$corner $$at --samples 0 \
			--out $$dir/runs > $$dir/sim.txt 2>&1 \
			|| { grep -q "^$$bench " $$dir/sim.txt || { cat $$dir/sim.txt; exit 1; }; }; \
		echo "$$name ($$what of $$nets taken out): $$(grep "^$$bench " $$dir/sim.txt)"; \
	done

# The least real part at B at every condition of the row zin_b_positive, on the block's extracted netlist with the
# drawn array's buses, stacks, plates and ground sheets in it (study/mismatch/strip_copy.tcl), Magic's wiring
# resistance of B, C and GND taken out in their place. signoff sim takes a netlist with inductors only as a
# schematic, so the copy stands in for netlist/stage_bias.spice in a folder of its own. It exits 1 when a row
# misses, and every one of the 21 conditions must give a value.
GROUND := build/rf_ground

.PHONY: feed-ground
feed-ground: build/extracted/stage_bias_own.spice build/rf/stage_bias.txt
	rm -rf $(GROUND) && mkdir -p $(GROUND)
	cp -r bench signoff netlist $(GROUND)/
	awk -v what=R -v nets=B,C,GND -f study/extracted/parasitic_copy.awk build/extracted/stage_bias_own.spice > $(GROUND)/no_ground_r.spice
	tclsh study/mismatch/strip_copy.tcl $(GROUND)/no_ground_r.spice build/rf/stage_bias.txt $(GROUND)/netlist/stage_bias.spice --extracted
	cd $(GROUND) && signoff sim signoff/ankerbias.toml feed --schematic -j 4 --out feed > feed.txt 2>&1 || { tail -n 20 feed.txt; exit 1; }
	@grep '^row zin_b_positive' $(GROUND)/feed.txt
	@grep -q '^row zin_b_positive, met .* 21 values from' $(GROUND)/feed.txt || { echo "feed-ground: zin_b_positive not met at all 21 conditions"; exit 1; }

# The rows iout, ratio_typ and ratio_all on a copy of the block's extracted netlist whose emitter paths, QR's middle
# EM and the array's return to the star are lib/emitter_return.py's network from the drawn shapes in place of
# Magic's (bench/emitter_copy.tcl, signoff/pending own:pex:npn_wire_resistance). The copy runs the dc bench at
# every condition of the three rows in a folder of its own, and bench/emitter_judge.tcl prints its figures beside
# those of the last sign-off run, or of a run of the extracted netlist itself when there is none, and fails on a
# value past a row's limits or a figure missing from either.
EMITTER := build/emitter_return
EMITTER_REFERENCE ?= build/signoff/ankerbias/spec/values.csv
EMITTER_JOBS ?= 6
DC_ROWS := --samples 0 -j $(EMITTER_JOBS)

.PHONY: emitter-return
emitter-return: build/gds/stage_bias.gds build/extracted/stage_bias_own.spice
	rm -rf $(EMITTER) && mkdir -p $(EMITTER)
	for corner in typical high; do \
		$(KLAYOUT) -r lib/emitter_return.py -rd gds=build/gds/stage_bias.gds -rd units=8 -rd corner=$$corner \
			-rd out=$(EMITTER)/network_$$corner.txt > $(EMITTER)/network_$$corner.log 2>&1 \
			|| { cat $(EMITTER)/network_$$corner.log; exit 1; }; \
		cat $(EMITTER)/network_$$corner.log; \
	done
	tclsh bench/emitter_copy.tcl build/extracted/stage_bias_own.spice $(EMITTER)/network_typical.txt $(EMITTER)/stage_bias.spice \
		--nodes $(EMITTER)/nodes.txt
	signoff sim signoff/ankerbias.toml dc -D extracted=$(EMITTER)/stage_bias.spice $(DC_ROWS) --out $(EMITTER)/copy \
		> $(EMITTER)/copy.txt 2>&1 \
		|| { grep '^row' $(EMITTER)/copy.txt; echo "emitter-return: signoff sim failed on the copy"; exit 1; }
	if [ -f $(EMITTER_REFERENCE) ]; then \
		echo "emitter-return: the extracted netlist's figures from $(EMITTER_REFERENCE)"; \
		cp $(EMITTER_REFERENCE) $(EMITTER)/extracted_values.csv; \
	else \
		signoff sim signoff/ankerbias.toml dc $(DC_ROWS) --out $(EMITTER)/extracted > $(EMITTER)/extracted.txt 2>&1 \
			|| { grep '^row' $(EMITTER)/extracted.txt; echo "emitter-return: signoff sim failed on the extracted netlist"; exit 1; }; \
		cp $(EMITTER)/extracted/spec/values.csv $(EMITTER)/extracted_values.csv; \
	fi
	tclsh bench/emitter_judge.tcl $(EMITTER)/copy/spec/values.csv $(EMITTER)/extracted_values.csv signoff/ankerbias.limits.toml

# The feed hand check on the zfeed values of the last signoff run
.PHONY: feed-hand
feed-hand:
	tclsh bench/feed_hand.tcl tests/cases/reference_base_impedances.txt build/signoff/ankerbias/spec/values.csv

# MISMATCH STUDY
# Each attempt runs in a copy of the benches and the configuration, with study/mismatch/ATTEMPT.patch applied
# to the schematic. The chosen attempt is netlist/stage_bias.spice itself. Per attempt: the dc bench whole
# (corners and the 40 samples of ratio_mc and iout_mc), the feed bench whole for zin_b_positive, the array's
# gain at tt, 27 C, 3.3 V, and the headroom at -40 C and 3.0 V. The sigma check adds QR's r and 300 samples of the
# chosen, the shared, the RF-model attempt and strip.
# Attempt D has no patch: study/mismatch/strip_copy.tcl writes its copy from the drawn array's parasitics table,
# STRIP_TABLE. strip carries every piece of the table, strip_caps the emitter stacks and plates alone, strip_bare
# the cap_rfcmim halves on the emitters with nothing else, and strip_l2 and strip_l3 every piece with two and three
# times the bar rule's inductance, since the rule fell short of cap_rfcmim's own feed by 2.4 to 3 times. Every piece
# includes the upper ground sheet with its stitches, so strip and strip_l2 and strip_l3 no longer take the upper
# halves as grounded at their plates, as the study's runs of 526e3fc did.
STUDY := build/study
ATTEMPTS := chosen plain shared none bypassed bypassed_rf
WRITTEN := strip strip_caps strip_bare strip_l2 strip_l3
STRIP_TABLE ?= build/rf/npn_mirror_degen.txt
STUDY_CORES ?= 8

.PHONY: study-mismatch $(ATTEMPTS:%=study-%) $(WRITTEN:%=study-%)
study-mismatch: $(ATTEMPTS:%=study-%) $(WRITTEN:%=study-%)
	signoff sim signoff/ankerbias.toml unit_r --schematic --corner tt --at temp=27 --at vdd=3.3 --out $(STUDY)/unit_r \
		> $(STUDY)/unit_r.txt 2>&1 || { cat $(STUDY)/unit_r.txt; exit 1; }
	@grep '^unit_r' $(STUDY)/unit_r.txt
	for attempt in chosen shared bypassed_rf strip; do \
		(cd $(STUDY)/$$attempt && signoff sim signoff/ankerbias.toml dc --schematic --corner tt --at temp=27 --at vdd=3.3 \
			--samples 300 -j $(STUDY_CORES) --out mc300 > mc300.txt 2>&1); \
		echo "== $$attempt, 300 samples"; \
		awk -f bench/sample_stats.awk $(STUDY)/$$attempt/mc300/spec/dc/tt_temp_27.0_vdd_3.3_sample_*/run.log \
			| grep -E '^(figure|ratio_dev_pct|iout_ma) ' || exit 1; \
	done
	@for attempt in $(ATTEMPTS) $(WRITTEN); do echo "== $$attempt"; cat $(STUDY)/$$attempt/summary.txt || exit 1; done

# signoff sim exits 1 when a row misses, which an attempt may do, so each run counts as made when every
# condition printed its figures.
define STUDY_BENCHES
cd $(STUDY)/$* && for bench in dc feed gain headroom; do \
	case $$bench in \
		dc|feed) where="";; \
		gain) where="--corner tt --at temp=27 --at vdd=3.3";; \
		headroom) where="--at temp=-40 --at vdd=3.0";; \
	esac; \
	signoff sim signoff/ankerbias.toml $$bench --schematic $$where -j $(STUDY_CORES) --out $$bench > $$bench.txt 2>&1; \
	if grep -q "^$$bench .*: ngspice\|^row .*not measured" $$bench.txt || ! grep -q "^$$bench .*=" $$bench.txt; then \
		grep "^$$bench\|^row" $$bench.txt | head -n 5; exit 1; fi; \
done
cd $(STUDY)/$* && { \
	awk -f bench/sample_stats.awk dc/spec/dc/tt_sample_*/run.log | grep -E '^(figure|ratio_dev_pct|iout_ma) '; \
	grep -E '^row (ratio_typ|ratio_mc|iout_mc|bias_share|ratio_all|zin_b_positive),' dc.txt feed.txt | cut -d: -f2-; \
	grep '^gain' gain.txt; \
	grep '^headroom ss' headroom.txt; \
} > summary.txt
@cat $(STUDY)/$*/summary.txt
endef

$(ATTEMPTS:%=study-%): study-%:
	rm -rf $(STUDY)/$* && mkdir -p $(STUDY)/$*
	cp -r bench signoff netlist $(STUDY)/$*/
	if [ $* != chosen ]; then patch -s $(STUDY)/$*/netlist/stage_bias.spice < study/mismatch/$*.patch; fi
	$(STUDY_BENCHES)

$(WRITTEN:%=study-%): study-%: $(STRIP_TABLE) study/mismatch/strip_copy.tcl
	rm -rf $(STUDY)/$* && mkdir -p $(STUDY)/$*
	cp -r bench signoff netlist $(STUDY)/$*/
	tclsh study/mismatch/strip_copy.tcl netlist/stage_bias.spice $(STRIP_TABLE) $(STUDY)/$*/netlist/stage_bias.spice \
		$(if $(filter strip_caps,$*),--no-buses) $(if $(filter strip_bare,$*),--bare) \
		$(if $(filter strip_l2,$*),--inductance-scale 2) $(if $(filter strip_l3,$*),--inductance-scale 3)
	$(STUDY_BENCHES)
