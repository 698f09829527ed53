PDK_ROOT ?= /opt/pdk
KIT ?= sky130
SIZE ?= max
SHELL = /bin/bash
PYTHON ?= $(or $(PYTHON_EXE),python3)
MAGIC = magic -dnull -noconsole
MAGICRC_sky130 = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGICRC_ihp = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LARGEST_max = mixcore_s5
LARGEST_min = mixcore_s1

.PHONY: all sky130 ihp test rings wide check signoff pending clean check_tests

all: sky130 ihp

sky130:
	$(MAGIC) -rcfile $(MAGICRC_sky130) build.tcl

ihp:
	$(MAGIC) -rcfile $(MAGICRC_ihp) build.tcl

test:
	tclsh tests/all.tcl

# Guard rings of every cell of the kit's sign-off configuration, on what make built
rings:
	$(PYTHON) checks/rings.py --kit $(KIT) --config signoff/frontend_$(KIT).toml

# Space beside wide metal on every cell of the kit's sign-off configuration, where the kit's
# deck does not report it (doc/wide_space_check.md); SG13G2 only
wide:
	$(PYTHON) checks/wide_space.py --kit $(KIT) --config signoff/frontend_$(KIT).toml

signoff:
	signoff run signoff/frontend_$(KIT).toml -D largest=$(LARGEST_$(SIZE))

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# Kits with a sign-off configuration of their own
SIGNOFF_KITS = $(patsubst signoff/frontend_%.toml,%,$(filter-out %.limits.toml,$(wildcard signoff/frontend_*.toml)))
# Kits whose drawn cells the wide-metal space check reads
WIDE_KITS = ihp
CHECK_PARTS = tests $(addprefix rings_,$(SIGNOFF_KITS)) $(addprefix wide_,$(WIDE_KITS)) \
    $(addprefix signoff_,$(SIGNOFF_KITS))

# What CI runs. The tests, the ring checks, the wide-metal space check and every kit's sign-off
# start at once, so that one kit's drawn checks overlap the other's simulations. Each part
# leaves its output and exit code in build/check; a part without an exit code has failed. The
# test summary is printed last.
check: all
	@rm -rf build/check && mkdir -p build/check
	@$(MAKE) --no-print-directory -j -k $(addprefix check_,$(CHECK_PARTS)); true
	@for part in $(CHECK_PARTS); do echo "== $$part"; cat build/check/$$part.out 2>/dev/null; done
	@$(MAKE) --no-print-directory pending
	@echo "tests: $$(grep -E '^[0-9]+ passed, [0-9]+ failed' build/check/tests.out | tail -n 1)"
	@status=0; for part in $(CHECK_PARTS); do \
	    test "$$(cat build/check/$$part.rc 2>/dev/null)" = 0 || { echo "check: $$part failed"; status=1; }; \
	done; exit $$status

# Each part ends its output with its wall time.
check_tests:
	@start=$$(date +%s); tclsh tests/all.tcl > build/check/tests.out 2>&1; echo $$? > build/check/tests.rc; \
	    echo "wall time: $$(($$(date +%s) - start)) s" >> build/check/tests.out

check_rings_%:
	@start=$$(date +%s); $(MAKE) --no-print-directory rings KIT=$* > build/check/rings_$*.out 2>&1; echo $$? > build/check/rings_$*.rc; \
	    echo "wall time: $$(($$(date +%s) - start)) s" >> build/check/rings_$*.out

check_wide_%:
	@start=$$(date +%s); $(MAKE) --no-print-directory wide KIT=$* > build/check/wide_$*.out 2>&1; echo $$? > build/check/wide_$*.rc; \
	    echo "wall time: $$(($$(date +%s) - start)) s" >> build/check/wide_$*.out

check_signoff_%:
	@start=$$(date +%s); signoff run signoff/frontend_$*.toml > build/check/signoff_$*.out 2>&1; echo $$? > build/check/signoff_$*.rc; \
	    echo "wall time: $$(($$(date +%s) - start)) s" >> build/check/signoff_$*.out

clean:
	rm -rf build
