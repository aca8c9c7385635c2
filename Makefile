CONFIG = signoff/tahbias.toml
CORNER = tt
BENCHES = sparam compress burst pdown

.PHONY: all test signoff lock $(BENCHES)

all: test compress

# one bench at one corner, schematic, no mismatch samples
$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples 0

test:
	python3 -m pytest -q

signoff:
	signoff run $(CONFIG)
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# compares the copied rows and corners with the shared lock, beside the project
lock:
	signoff lock
