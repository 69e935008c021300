PDK_ROOT ?= /opt/pdk
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
STDCELL_TYP := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CTRL_PORTS := clk rst_n enable arm trig higher out droop_done ready timeout \
	code7 code6 code5 code4 code3 code2 code1 code0 cap_en sar sample conv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
STEP ?= 0.03
VIEWS_JOBS ?= 2
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))
export TMPDIR := /tmp
export PDK := ihp-sg13g2
export PDK_ROOT
RAIL_CORNERS ?= tt ss_cold ff_hot

define RAIL_HEADER
import sys, tomllib
corners = {c["name"]: c for c in tomllib.load(open("signoff/horde.limits.toml", "rb"))["corner"]}
corner = corners[sys.argv[1]]
kit = sys.argv[2] + "/ihp-sg13g2"
print(f".lib {kit}/libs.tech/ngspice/models/cornerMOSlv.lib mos_{corner['process']}")
print(f".temp {corner['temp']}")
print(f".param vdd={corner['vdd']}")
for name, value in corner.get("params", {}).items():
    print(f".param {name}={value}")
print(f".include {kit}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
endef
export RAIL_HEADER

.PHONY: build layout png capture views test unit ctrl-edges signoff lock rail \
	droop hold offset buffer_loop startup pedestal slot buffer_dc code_edge clean

build: build/horde_ctrl.spice build/horde_ctrl_gates.vvp

build/horde_ctrl.json build/horde_ctrl_func.v &: rtl/horde_ctrl.sv rtl/synth.tcl
	@mkdir -p build
	yosys -q -l build/synth.log -c rtl/synth.tcl -- build/horde_ctrl.json build/horde_ctrl_func.v

# $$ROOT is left for signoff, which puts the project's root in its place
build/horde_ctrl.spice build/horde_ctrl_gates.v &: build/horde_ctrl.json build/horde_ctrl_func.v \
		scripts/ctrl_views.py scripts/gates_to_spice.py scripts/liberty.py
	python3 scripts/ctrl_views.py build/horde_ctrl.json $(STDCELL_SPICE) $(STDCELL_TYP) build/horde_ctrl_func.v \
		build/horde_ctrl.spice build/horde_ctrl_gates.v --top horde_ctrl --ports "$(CTRL_PORTS)" \
		--vvp '$$ROOT/build/horde_ctrl_gates.vvp' --reset rst_n

build/horde_ctrl_gates.vvp: build/horde_ctrl_gates.v
	iverilog -g2012 -s horde_ctrl_cosim -o $@ $<

# LOGIC_GATES=1 runs the controller as kit-cell transistors (about five times slower)
LOGIC_GATES ?= 0

capture: build layout
	@rm -rf build/signoff/capture
	@signoff sim signoff/horde.toml droop -j 1 --out build/signoff/capture --corner $(CORNER) \
		--at istep=$(STEP) --at dldo_fall=0 --at logic_gates=$(LOGIC_GATES) > build/capture.log 2>&1; \
		status=$$?; cat build/capture.log; exit $$status
	@awk '$$2 == "=" { f[$$1] = $$3 } \
		END { if (!("code" in f) || !("rail_min_v" in f) || !("code_error_mv" in f)) { print "capture: no code in the run"; exit 1 } \
		printf "code %d, rail minimum %.4f V, code error %.2f mV\n", f["code"], f["rail_min_v"], f["code_error_mv"] }' \
		build/signoff/capture/spec/droop/*/run.log

# the 60 mA droop with each controller view at one corner; logic_gates=1,0 runs both
views: build layout
	signoff sim signoff/horde.toml droop -j $(VIEWS_JOBS) --out build/signoff/views-$(CORNER) \
		--corner $(CORNER) --at istep=0.06 --at dldo_fall=0 --at logic_gates=1,0

unit:
	python3 -m pytest -q tests

# vvp exits 0 whatever the bench finds, so the summary line decides
ctrl-edges: build/ctrl_edges.vvp
	vvp -n build/ctrl_edges.vvp | tee build/ctrl_edges.log
	@grep -qx '0 failed' build/ctrl_edges.log

build/ctrl_edges.vvp: rtl/horde_ctrl.sv tests/ctrl_edges_tb.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $^

# one Magic Tcl script a block, run in build/layout, writing CELL.gds there
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< > $*.log 2>&1 \
		|| { tail -20 $*.log; exit 1; }
	@test -s $@ || { echo "$@ not written"; tail -20 build/layout/$*.log; exit 1; }

# doc/CELL_layout.png from each layout, committed
png: layout
	@for gds in $(LAYOUTS); do \
		cell=$$(basename $$gds .gds); \
		$${PYTHON_EXE:-python3} layout/png.py $$gds doc/$${cell}_layout.png 800 || exit 1; \
	done

lock:
	signoff lock

signoff: build layout
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

test: build unit ctrl-edges signoff

droop hold offset buffer_loop startup pedestal slot buffer_dc code_edge: build layout
	signoff sim signoff/horde.toml $@ --corner $(CORNER)

# bench rail alone, each corner: droop and pre-step rail for 10, 30 and 60 mA, both edges
rail:
	@for corner in $(RAIL_CORNERS); do \
		dir=build/rail/$$corner; mkdir -p $$dir; \
		python3 -c "$$RAIL_HEADER" $$corner $(PDK_ROOT) > $$dir/rail_corner.spice || exit 1; \
		cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $$dir/; \
		(cd $$dir && ngspice -b $(CURDIR)/bench/rail.sp > rail.log 2>&1) || exit 1; \
		grep '^fall' $$dir/rail.log | sed "s/^/$$corner /"; \
	done

# each block's shortest bench once at the crossings of the specification's ranges, outside CI
# A run is one signoff sim of one bench at one crossing, three at once; -k lets every run finish
# before a failed one fails the target. The hold bench runs at ff_125 with the supply at 1.14 V.
CROSSINGS := ss_cold_bcs ff_hot_low_wcs ff_125
CROSSING_BENCHES := slot code_edge startup buffer_dc offset pedestal buffer_loop
CROSSING_RUNS := crossing.ff_125.hold \
	$(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSINGS),crossing.$(corner).$(bench)))
CROSSING_AT_hold := --at vdd=1.14 --at vheld=0.65,0.955
CROSSING_AT_offset := --at sar=0,1 --at vcm=0.65,1.0
CROSSING_AT_pedestal := --at vin=0.65,0.955
CROSSING_AT_buffer_loop := --at vin=0.65,0.955

.PHONY: crossings $(CROSSING_RUNS)

crossings: build layout
	@$(MAKE) --no-print-directory -k -j3 $(CROSSING_RUNS)

$(CROSSING_RUNS):
	@corner=$(word 2,$(subst ., ,$@)); bench=$(word 3,$(subst ., ,$@)); \
	mkdir -p build/crossings/$$corner; \
	signoff sim bench/crossings.toml $$bench -j 1 --corner $$corner $(CROSSING_AT_$(word 3,$(subst ., ,$@))) \
		--out build/crossings/$$corner/$$bench > build/crossings/$$corner/$$bench.log 2>&1; \
	status=$$?; sed "s|^|$$corner $$bench: |" build/crossings/$$corner/$$bench.log; exit $$status

# the rail_shape bench outside CI: PWL rail with its minimum 3, 5 and 7 ns after a rising clk
# edge and 5 ns after a falling one, 60 and 300 mV deep, at ss_cold and ff_hot, and one tt case
# with each controller view (about 80 CPU-minutes); every run finishes before a failed one
# fails the target
RAIL_SHAPE_JOBS ?= 2
RAIL_SHAPE_SIM = signoff sim signoff/horde.toml rail_shape -j $(RAIL_SHAPE_JOBS)

.PHONY: rail-shapes rail-shapes-flat

rail-shapes: build layout
	@status=0; \
	for corner in ss_cold ff_hot; do \
		$(RAIL_SHAPE_SIM) --corner $$corner --at delay=3,5,7 --at depth=0.06,0.3 \
			--out build/rail_shapes/$$corner || status=1; \
		$(RAIL_SHAPE_SIM) --corner $$corner --at fall_edge=1 --at delay=5 --at depth=0.06,0.3 \
			--out build/rail_shapes/$${corner}_fall || status=1; \
	done; \
	$(RAIL_SHAPE_SIM) --corner tt --at logic_gates=1,0 --at delay=5 --at depth=0.3 \
		--out build/rail_shapes/tt || status=1; \
	exit $$status

# flat-bottomed droops outside CI: parabola 50 mV over 300 and 500 ns and 150 mV over 300 ns,
# raised cosine 50 mV over 500 ns, minimum 5 ns after a rising edge, co-simulated controller
# at each corner (about 45 CPU-minutes; the ss_cold operating point fails at present)
rail-shapes-flat: build layout
	@status=0; \
	for corner in tt ss_cold ff_hot; do \
		$(RAIL_SHAPE_SIM) --corner $$corner --at logic_gates=0 --at shape=1 --at depth=0.05 \
			--at span=300,500 --out build/rail_shapes/$${corner}_flat_p50 || status=1; \
		$(RAIL_SHAPE_SIM) --corner $$corner --at logic_gates=0 --at shape=1 --at depth=0.15 \
			--at span=300 --out build/rail_shapes/$${corner}_flat_p150 || status=1; \
		$(RAIL_SHAPE_SIM) --corner $$corner --at logic_gates=0 --at shape=2 --at depth=0.05 \
			--at span=500 --out build/rail_shapes/$${corner}_flat_c50 || status=1; \
	done; \
	exit $$status

clean:
	rm -rf build
