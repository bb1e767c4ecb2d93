PDK_ROOT ?= /opt/pdk
KIT_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
CONFIG := signoff/gemrail.toml

.PHONY: all convert test unit signoff clean

all: build/rtl/gr_sar.vvp build/synth/gr_sar.spice build/layout/gr_frontend.gds

# LOGIC FOR d_cosim
build/rtl/gr_sar.vvp: rtl/gr_sar.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# LOGIC AS KIT CELLS FOR THE POWER BENCH
build/synth/gr_sar.json: rtl/gr_sar.sv scripts/synth.tcl
	mkdir -p $(dir $@)
	TMPDIR=/tmp yosys -q -l build/synth/yosys.log -c scripts/synth.tcl

build/synth/gr_sar.spice: build/synth/gr_sar.json scripts/netlist.py
	python3 scripts/netlist.py $< $(KIT_CELLS) $@

# FRONT-END LAYOUT
# Magic would load an old gr_frontend.mag and paint over it, so its folder starts empty
build/layout/gr_frontend.gds: layout/gr_frontend.tcl scripts/mark_rppd.py
	rm -rf build/layout/magic
	mkdir -p build/layout/magic
	cd build/layout/magic && magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc ../../../layout/gr_frontend.tcl < /dev/null > magic.log 2>&1
	python3 scripts/mark_rppd.py build/layout/magic/gr_frontend.gds $@

# WHOLE CIRCUIT AT TYPICAL
convert: all
	signoff sim $(CONFIG) convert --corner tt

# TESTS
unit:
	python3 -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

test: all unit signoff

clean:
	rm -rf build
