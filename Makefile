# ----------------------------------------------------------------------------
# Makefile   amaldo build, simulation and sign-off
# ----------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
CELLS    := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd
LIBERTY  := $(CELLS)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
VERILOG  := $(CELLS)/verilog/primitives.v $(CELLS)/verilog/sky130_fd_sc_hd.v
PYTHON   ?= python3
PYTHON_EXE ?= $(PYTHON)
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CTRL     := build/ctrl
RTL      := rtl/amaldo_ctrl.sv
MAGIC    := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
LAYOUT   := build/layout/ldo_core.gds

.PHONY: all ctrl layout png sim blocks crossings test check clean

all: ctrl

# ----------------------------------------------------------------------------
# Controller views
# ----------------------------------------------------------------------------

ctrl: $(CTRL)/amaldo_ctrl_cosim.spice $(CTRL)/amaldo_ctrl_cells.spice

$(CTRL)/amaldo_ctrl.vvp: $(RTL) rtl/amaldo_ctrl_cosim.sv
	@mkdir -p $(CTRL)
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s amaldo_ctrl_cosim -o $@ \
	    rtl/amaldo_ctrl_cosim.sv $(RTL) $(VERILOG) 2> $(CTRL)/iverilog.log \
	    || { cat $(CTRL)/iverilog.log; exit 1; }

$(CTRL)/amaldo_ctrl_cosim.spice: $(CTRL)/amaldo_ctrl.vvp flow/ctrl_views.py
	$(PYTHON) flow/ctrl_views.py cosim '$$ROOT/$(CTRL)/amaldo_ctrl.vvp' $@

$(CTRL)/amaldo_ctrl.json: $(RTL) flow/synth.tcl
	@mkdir -p $(CTRL)
	LIBERTY=$(LIBERTY) OUT=$(CTRL) TMPDIR=/tmp yosys -q -l $(CTRL)/yosys.log -c flow/synth.tcl

$(CTRL)/amaldo_ctrl_cells.spice: $(CTRL)/amaldo_ctrl.json flow/ctrl_views.py
	$(PYTHON) flow/ctrl_views.py cells $< $(CELLS)/spice/sky130_fd_sc_hd.spice $@

# ----------------------------------------------------------------------------
# Drawn core
# ----------------------------------------------------------------------------

layout: $(LAYOUT)

# Magic exits with 0 after a failed script, so the GDS, written last, is
# what shows that the script ran to its end.
$(LAYOUT): layout/ldo_core.tcl
	@mkdir -p $(dir $@)
	rm -f $@
	$(MAGIC) layout/ldo_core.tcl < /dev/null > build/layout/magic.log 2>&1
	@test -f $@ || { grep -i error build/layout/magic.log; exit 1; }

png: $(LAYOUT)
	$(PYTHON_EXE) layout/ldo_core_png.py $(LAYOUT) doc/ldo_core.png

# ----------------------------------------------------------------------------
# Simulation and sign-off
# ----------------------------------------------------------------------------

sim: all
	signoff sim signoff/amaldo.toml load_step --corner tt

# Block testbenches with no row of their own, at every corner
blocks: all
	for corner in tt ss_cold ss_hot ff_hot; do \
	    signoff sim signoff/amaldo.toml ap ap_release --corner $$corner || exit 1; \
	done

# Block benches at the crossed corners, outside CI; writes doc/crossings.rst
JOBS ?= 2
crossings: all layout
	$(PYTHON) tb/crossings.py $(JOBS)

test:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py'

check: all layout test
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
