PYTHON ?= python3
CELLS ?= all

.PHONY: all lib test unit signoff pending clean

all: lib

lib:
	evelm build $(CELLS)

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	mkdir -p build
	signoff run signoff/evelm.toml | tee build/signoff.log; \
	tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)'

pending:
	@echo "signoff/pending:"; grep -v '^[[:space:]]*#' signoff/pending | grep -v '^[[:space:]]*$$'

test: pending unit signoff

clean:
	rm -rf build
