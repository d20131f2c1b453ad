# ------------------------------------------------------------------------
# Makefile  Build, test and sign-off targets of Suitra
# ------------------------------------------------------------------------

ROOT  := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
BUILD := $(ROOT)/build

.PHONY: all test check signoff pending sweep
all:

-include $(wildcard $(ROOT)/mk/*.mk)

# ------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------

test:

pending:
	@echo "Open items of the sign-off (signoff/pending):"
	@sed -e '/^#/d' -e '/^$$/d' -e 's/^/  /' $(ROOT)/signoff/pending

signoff: all
	cd $(ROOT) && signoff run signoff/suitra.toml

check: test pending signoff

# ------------------------------------------------------------------------
# Transistor benches outside continuous integration
# ------------------------------------------------------------------------

# One bench at one corner, without mismatch samples unless SAMPLES is set
BENCH   ?= dco
CORNER  ?= tt
SAMPLES ?= 0

sweep: all
	cd $(ROOT) && signoff sim sweeps/transistor.toml $(BENCH) --corner $(CORNER) --samples $(SAMPLES)
