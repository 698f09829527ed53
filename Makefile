PDK_ROOT ?= /opt/pdk
KIT ?= sky130
SIZE ?= max
MAGIC = magic -dnull -noconsole
MAGICRC_sky130 = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LARGEST_max = mixcore_s5
LARGEST_min = mixcore_s1

.PHONY: all sky130 test check signoff pending clean

all: sky130

sky130:
	$(MAGIC) -rcfile $(MAGICRC_sky130) build.tcl

test:
	tclsh tests/all.tcl

signoff:
	signoff run signoff/frontend_$(KIT).toml -D largest=$(LARGEST_$(SIZE))

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

check: all
	tclsh tests/all.tcl; tests=$$?; \
	signoff run signoff/frontend_sky130.toml; verdict=$$?; \
	$(MAKE) --no-print-directory pending; \
	test $$tests -eq 0 && test $$verdict -eq 0

clean:
	rm -rf build
