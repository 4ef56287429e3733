SHELL := /bin/bash
CONFIG := signoff/mote_null.toml
COSIM := build/cosim/cosim_top.so
RTL := rtl/cosim_top.sv rtl/cal_fsm.sv

.PHONY: all cosim layout pictures check test signoff demo crossed loop-mismatch clean

all: cosim

cosim: $(COSIM)

# vlnggen names its library after a .v source, so with .sv sources it writes
# a bare ".so", which is renamed here
$(COSIM): $(RTL)
	rm -rf build/cosim
	mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1 || { tail -20 vlnggen.log; exit 1; }
	test -s build/cosim/.so || { tail -20 build/cosim/vlnggen.log; exit 1; }
	mv build/cosim/.so $@

# magic falls back to its prompt after a script error, so stdin is closed, and the old outputs
# are removed so that a failed script leaves none
LAYOUT := build/layout/cap_bank.gds build/layout/slew_buffer.gds build/layout/slew_buffer.pex.spice

layout: build/layout/cap_bank.gds build/layout/slew_buffer.schematic.spice

build/layout/cap_bank.gds: layout/core.tcl layout/slew_buffer.tcl
	mkdir -p build/layout
	rm -f $(LAYOUT)
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl < /dev/null > build/layout/magic.log 2>&1
	for file in $(LAYOUT); do test -s $$file || { tail -20 build/layout/magic.log; rm -f $(LAYOUT); exit 1; }; done
	! grep -A3 '^Error' build/layout/magic.log || { rm -f $(LAYOUT); exit 1; }

# LVS takes the slew buffer without the wire loads that its schematic simulations carry
build/layout/slew_buffer.schematic.spice: netlist/slew_buffer.spice
	mkdir -p build/layout
	grep -v '^C' $< > $@

# the layout plots in doc/, written by layout/picture.py
pictures: layout
	for cell in cap_bank slew_buffer; do \
		klayout -b -r layout/picture.py -rd gds=build/layout/$$cell.gds \
			-rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp -rd png=doc/$$cell.png || exit 1; \
	done

check:
	tclsh tests/all.tcl

signoff: cosim layout
	mkdir -p build
	status=0; \
	for config in signoff/core.toml $(CONFIG); do \
		log=build/signoff.$$(basename $$config .toml).log; \
		signoff run $$config 2>&1 | tee $$log; \
		case "$$(tail -n 1 $$log)" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1 ;; esac; \
	done; \
	echo; echo "open items (signoff/pending):"; grep -vE '^\s*(#|$$)' signoff/pending; \
	exit $$status

test: cosim check signoff

# every at-parameter of the loop's rows is given, so that the run is the one point
demo: cosim layout
	command -v gnuplot >/dev/null || DEBIAN_FRONTEND=noninteractive apt-get install -y -qq gnuplot-nox
	mkdir -p build/demo
	signoff sim $(CONFIG) loop --corner tt --at csub_pf=10.25 --at ripple_mvpp=0 --at vdd=1.8 --at vdd5=5.0 --at temp=27 --out build/demo/signoff | tee build/demo/loop.log
	tclsh tools/demo_plot.tcl build/demo/signoff doc/pin_tt.png

# sweeps outside CI, recorded in the README
crossed: cosim layout
	signoff sim sweeps/crossed.toml bias ota_ac integrator comparator window delay_line slew_buffer slew_servo early -j $(shell nproc) --out build/crossed | tee build/crossed.log

loop-mismatch: cosim layout
	signoff sim sweeps/loop_mismatch.toml loop -j $(shell nproc) --out build/loop_mismatch | tee build/loop_mismatch.log

clean:
	rm -rf build
