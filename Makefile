PYTHON ?= python3
CELLS ?= all
SHELL := /bin/bash

# wall and CPU time of each step, children included
export TIMEFORMAT = == %R s wall, %U s user + %S s system

.PHONY: all lib test unit signoff pending clean

all: lib

lib:
	evelm build $(CELLS)

unit:
	time $(PYTHON) -m pytest -q -rx tests

signoff:
	mkdir -p build
	time signoff run signoff/evelm.toml | tee build/signoff.log; \
	tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)'

pending:
	@echo "signoff/pending:"; grep -v '^[[:space:]]*#' signoff/pending | grep -v '^[[:space:]]*$$'

test: pending unit signoff

clean:
	rm -rf build
