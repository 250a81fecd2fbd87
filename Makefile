XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory'
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG := signoff/murline.toml
LAYOUT_CONFIG := signoff/vcdl.toml
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := dl_stage dl_tap_mid dl_tap_pfd dl_replica dl_vi
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
PYTHON ?= python3
OTHER_CORNERS := ss_hot ss_cold ff_cold

.PHONY: all netlists layout extracted loop logic flow test pytest signoff install crossings spe_window spe_window_corners spe_modes spe_modes_corners spe_top_ss_hot line_law pump_span loop_gain clean

all: netlists

# install the Python packages
install:
	$(PYTHON) -m pip install -q -r requirements.txt

netlists: $(NETLISTS) build/levels/vcdl_schematic.spice

# netlist a leaf cell
build/netlist/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	@rm -f $@
	$(XSCHEM) -o build/netlist $< >/dev/null
	@test -s $@ || { echo "error: xschem wrote no netlist for $<"; exit 1; }

# the line's schematic level under a name of its own, for the block benches vcdl and vcdl_step,
# which simulate the schematic, while signoff/murline.toml gives vcdl itself as the extraction
build/levels/vcdl_schematic.spice: spice/vcdl.spice
	@mkdir -p build/levels
	sed -e 's/^\.subckt vcdl /.subckt vcdl_schematic /' -e 's/^\.ends vcdl$$/.ends vcdl_schematic/' $< > $@.tmp
	@grep -q '^\.subckt vcdl_schematic ' $@.tmp && grep -q '^\.ends vcdl_schematic$$' $@.tmp || { rm -f $@.tmp; echo "error: no vcdl subcircuit in $<"; exit 1; }
	mv $@.tmp $@

# draw the line, leaf cells first
define draw
	@mkdir -p build/layout
	@echo "magic layout/$(1).tcl"
	@$(MAGIC) layout/$(1).tcl </dev/null > build/layout/$(1).log 2>&1 || { tail -30 build/layout/$(1).log; echo "error: magic failed on layout/$(1).tcl, see build/layout/$(1).log"; exit 1; }
	@test -s build/layout/$(1).gds || { tail -30 build/layout/$(1).log; echo "error: magic wrote no layout for layout/$(1).tcl"; exit 1; }
	@grep -E '^$(1): ' build/layout/$(1).log || true
endef

layout: build/layout/vcdl.gds build/lvs/vcdl.spice

# Magic's own messages go to build/layout/CELL.log, and its tail is shown on a failure
build/layout/vcdl.gds: layout/vcdl.tcl $(LAYOUTS)
	$(call draw,vcdl)

build/layout/%.gds: layout/%.tcl layout/common.tcl
	$(call draw,$*)

# netlist the line for LVS, leaves and top level without their wire loads
build/lvs/vcdl.spice: spice/vcdl.spice $(DRAWN:%=build/netlist/%.spice)
	@mkdir -p build/lvs
	cat $(DRAWN:%=build/netlist/%.spice) $< | grep -v '^Cw' > $@.tmp
	mv $@.tmp $@

# the drawn line's extraction, flat, with the schematic's ports and net names (signoff's own
# extraction, which also matches it against the schematic), which the loop bench simulates in
# place of spice/vcdl.spice
extracted: build/extracted/vcdl.spice

build/extracted/vcdl.spice: build/layout/vcdl.gds build/lvs/vcdl.spice
	signoff extract $(LAYOUT_CONFIG) vcdl

# whole transistor loop at the typical corner
loop: install netlists extracted
	signoff sim $(CONFIG) loop --corner tt

# logic cases around the model and the reset test
logic: install
	$(PYTHON) benches/logic.py

# logic through the kit's OpenROAD flow, then its slack and power
flow:
	$(PYTHON) benches/flow.py

pytest: install
	$(PYTHON) -m pytest -q tests

# pending rows, then the whole sign-off
signoff: netlists extracted
	@echo "pending rows (signoff/pending):"
	@cat signoff/pending
	signoff run $(LAYOUT_CONFIG)
	signoff run $(CONFIG)

test: pytest signoff

# block benches at the crossings, outside CI
crossings: install netlists extracted
	$(PYTHON) benches/crossings.py

clean:
	rm -rf build

# static phase error at both ends of the lock window, transistor loop at tt, outside CI
spe_window: install netlists extracted
	$(PYTHON) benches/spe_window.py --corner tt

# static phase error at both ends of the lock window at the other corners, outside CI
spe_window_corners: install netlists extracted
	status=0; for corner in $(OTHER_CORNERS); do \
		$(PYTHON) benches/spe_window.py --corner $$corner --out build/spe_window_$$corner \
			--doc doc/spe_window_$$corner.md --table doc/spe_window_$$corner.csv || status=1; \
	done; exit $$status

# static phase error at both ends of the acquisition window in both pump modes, loop at tt, outside CI
spe_modes: install netlists extracted
	$(PYTHON) benches/spe_window.py --corner tt --window acquisition --modes both \
		--out build/spe_modes --doc doc/spe_modes.md --table doc/spe_modes.csv

# the same at the other corners, outside CI
spe_modes_corners: install netlists extracted
	status=0; for corner in $(OTHER_CORNERS); do \
		$(PYTHON) benches/spe_window.py --corner $$corner --window acquisition --modes both \
			--out build/spe_modes_$$corner --doc doc/spe_modes_$$corner.md \
			--table doc/spe_modes_$$corner.csv || status=1; \
	done; exit $$status

# static phase error at ss_hot at 2.2 GHz in band 0 at trim 10, where the logic's search locks, outside CI
spe_top_ss_hot: install netlists extracted
	$(PYTHON) benches/spe_window.py --corner ss_hot --point 0,10,2.2 --target spe_top_ss_hot \
		--out build/spe_top_ss_hot --doc doc/spe_top_ss_hot.md --table doc/spe_top_ss_hot.csv

# line delay at fixed tail currents over process, temperature, band and replica drop, outside CI
line_law: install netlists
	$(PYTHON) benches/line_law.py

# pump currents and mirror headroom over the reference's span at the sign-off corners, outside CI
pump_span: install netlists
	$(PYTHON) benches/pump_span.py

# transistor loop's gain over the pump trim at the sign-off corners, then the loop gain table, outside CI
loop_gain: install netlists extracted
	$(PYTHON) benches/loop_gain_sweep.py --jobs $(or $(JOBS),1)
