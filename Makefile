KIT := $(PDK_ROOT)/ihp-sg13g2
MAGIC := magic -dnull -noconsole -rcfile $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT := KLAYOUT_PATH=$(KIT)/libs.tech/klayout klayout -zz

CELLS := npn_mirror npn_mirror4
LIBRARY := $(wildcard lib/*.tcl)
KIT_CELLS := build/gds/kit/npn13G2.gds

.PHONY: all test unit signoff clean
.DELETE_ON_ERROR:

all: $(CELLS:%=build/gds/%.gds)

# KIT DEVICES
build/gds/kit/npn13G2.gds: lib/kit_devices.py
	@mkdir -p $(@D)
	$(KLAYOUT) -r $< -rd out=$@ > build/kit_devices.log 2>&1 || { cat build/kit_devices.log; exit 1; }

# CELLS
build/gds/%.gds: cells/%.tcl $(LIBRARY) $(KIT_CELLS)
	@mkdir -p build/log $(@D)
	ANKERBIAS_RUN=$< $(MAGIC) lib/batch.tcl < /dev/null > build/log/$*.log 2>&1 || { tail -20 build/log/$*.log; exit 1; }

# TESTS
unit: $(KIT_CELLS)
	tclsh tests/run.tcl

signoff: all
	@start=$$(date +%s); status=0; signoff run signoff/ankerbias.toml || status=$$?; \
	echo "signoff run took $$(( $$(date +%s) - start )) s"; exit $$status

test:
	$(MAKE) unit
	$(MAKE) signoff

clean:
	rm -rf build
