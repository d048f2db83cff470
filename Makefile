SPEC ?= specs/tha.tcl
SIZES ?= build/sizes/tha.tcl
JOBS ?= 2
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
XSCHEM = xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set lvs_netlist 1; set top_subckt 1; set undo_type memory'
CELLS = tha_sampler tha_inbuf tha_outbuf tha_bias
NETLISTS = $(CELLS) tha
GUARDED = $(shell awk '!/^[[:space:]]*\#/ && NF {print $$1}' layout/guard.txt)
TOOL = bin/bolsiz lib/bolsiz/corners.tcl

export BOLSIZ_SIZES := $(abspath $(SIZES))

.PHONY: all tables sizes netlist layout check-guard signoff test clean study study-inbuf study-wiring study-trnoise

all: sizes netlist layout check-guard signoff

tables: build/tables/done

sizes: build/sizes/tha.tcl

netlist: $(NETLISTS:%=build/netlist/%.spice)

layout: $(CELLS:%=build/layout/%.gds) build/layout/tha.gds

build/tables/done: $(TOOL) lib/bolsiz/tables.tcl lib/bolsiz/passives.tcl
	@rm -f $@
	bin/bolsiz tables --jobs $(JOBS)
	@touch $@

build/sizes/tha.tcl: $(SPEC) signoff/tha.limits.toml build/tables/done $(TOOL) lib/bolsiz/size.tcl lib/bolsiz/spec.tcl lib/bolsiz/limits.tcl
	bin/bolsiz size $(SPEC)

build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym) $(SIZES) lib/bolsiz/sizes.tcl lib/bolsiz/xschem.tcl
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(@D) -N $(@F) $<
	@grep -q '^.subckt $*' $@ || { echo "netlist of $* not written"; rm -f $@; exit 1; }

build/netlist/tha.spice: $(filter-out xschem/tha.sch,$(wildcard xschem/tha_*.sch))

# Magic exits 0 when it cannot parse a generator, so the old layout is removed
# first and the generator's closing line is required
build/layout/%.gds: layout/%.tcl layout/common.tcl $(SIZES) lib/bolsiz/sizes.tcl
	@mkdir -p $(@D)
	@rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) < /dev/null > $*.magic.log 2>&1 || { tail -20 $*.magic.log; exit 1; }
	@test -s $@ && grep -q '^$*: [0-9.]* um x [0-9.]* um$$' $(@D)/$*.magic.log || { tail -20 $(@D)/$*.magic.log; rm -f $@; echo "layout of $* not written"; exit 1; }

# the top cell reads the block layouts from its own folder
build/layout/tha.gds: build/layout/tha_inbuf.gds build/layout/tha_sampler.gds build/layout/tha_outbuf.gds build/layout/tha_bias.gds

# Magic exits 0 when it cannot source a script, so the summary line is
# required as well as the exit status
check-guard: $(GUARDED:%=build/layout/%.gds)
	@magic -dnull -noconsole -rcfile $(MAGICRC) layout/check_guard.tcl < /dev/null > build/layout/check_guard.log 2>&1; \
	status=$$?; \
	grep -E '^(PASS|FAIL|guard:) ' build/layout/check_guard.log || tail -20 build/layout/check_guard.log; \
	test $$status -eq 0 && grep -Eq '^guard: [0-9]+ passed, 0 failed$$' build/layout/check_guard.log

signoff: sizes netlist layout
	signoff run signoff/tha.toml

test: tables
	tclsh tests/all.tcl

clean:
	rm -rf build

STUDY = $(filter-out benches/study/inbuf_% benches/study/wiring.sp benches/study/trnoise.sp,$(wildcard benches/study/*.sp))
INBUF_NETLIST ?= build/netlist/tha_inbuf.spice

study: netlist layout study-inbuf
	signoff extract signoff/tha.toml tha_sampler
	tclsh benches/study/variants.tcl build/netlist/tha_sampler.spice build/study/variants
	bin/bolsiz study $(STUDY)

# compensation study of the input buffer: the built buffer and the alpha
# sweep at the five corners, then the limiters at tt and at the corner of the
# lowest SFDR; INBUF_NETLIST=build/extracted/tha_inbuf.spice runs it after
# signoff extract signoff/tha.toml tha_inbuf
study-inbuf: netlist
	tclsh benches/study/inbuf_variants.tcl $(INBUF_NETLIST) $(SPEC) build/study/inbuf_variants
	bin/bolsiz study benches/study/inbuf_sfdr.sp benches/study/inbuf_alpha.sp
	worst=$$(tclsh benches/study/worst_corner.tcl build/study/inbuf_sfdr/inbuf_sfdr.txt on_sfdr_db min) && \
	bin/bolsiz study benches/study/inbuf_limits.sp --corner tt --corner $$worst
	python3 benches/study/alpha_plot.py build/study/inbuf_alpha/inbuf_alpha.txt build/study/inbuf_alpha/sfdr_alpha.svg

# wiring resistance of the top cell at tt: the extracted tha with and without
# resistance side by side; the netlist of build/extracted is extracted again
# with capacitance alone at the end, as the sign-off uses it
WIRING = build/study/wiring

study-wiring: layout
	@mkdir -p $(WIRING)
	awk '{print} /^layout = "build\/layout\/tha.gds"$$/ {print "parasitics = \"rc\""}' signoff/tha.toml > $(WIRING)/tha_rc.toml
	@grep -q '^parasitics = "rc"$$' $(WIRING)/tha_rc.toml || { echo "no tha cell to extract with resistance"; exit 1; }
	signoff extract $(WIRING)/tha_rc.toml tha
	sed 's/^\.subckt tha /.subckt tha_rc /; s/^\.ends tha$$/.ends tha_rc/' build/extracted/tha.spice > $(WIRING)/tha_rc.spice
	@grep -q '^R' $(WIRING)/tha_rc.spice || { echo "the rc netlist holds no resistor"; exit 1; }
	signoff extract signoff/tha.toml tha
	sed 's/^\.subckt tha /.subckt tha_c /; s/^\.ends tha$$/.ends tha_c/' build/extracted/tha.spice > $(WIRING)/tha_c.spice
	@! grep -q '^R' $(WIRING)/tha_c.spice || { echo "the c netlist holds resistors"; exit 1; }
	bin/bolsiz study benches/study/wiring.sp --corner tt

# transient noise check of the noise bench on the schematic at its worst
# corner, about 20 minutes on one core
study-trnoise: netlist
	bin/bolsiz study benches/study/trnoise.sp --corner ff_hot
