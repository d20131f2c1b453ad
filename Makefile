# ------------------------------------------------------------------------
# Makefile  Build, test and sign-off targets of Suitra
# ------------------------------------------------------------------------

ROOT  := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
BUILD := $(ROOT)/build

.PHONY: all test check signoff pending lock-tt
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

lock-tt: all
	cd $(ROOT) && signoff sim signoff/suitra.toml loop --corner tt
