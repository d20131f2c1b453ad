# ------------------------------------------------------------------------
# Makefile  Build, test and sign-off targets of Suitra
# ------------------------------------------------------------------------

ROOT  := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
BUILD := $(ROOT)/build

.PHONY: all check
all:

-include $(wildcard $(ROOT)/mk/*.mk)
