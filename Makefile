CONFIG = signoff/tahbias.toml
CORNER = tt
BENCHES = sparam compress burst pdown pd_sw

.PHONY: all test signoff lock plots $(BENCHES)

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

# datasheet plots from the tt runs of the whole sign-off
plots:
	python3 benches/plots.py build/signoff/tahbias/spec/compress/tt build/signoff/tahbias/spec/burst/tt doc/img

# compares the copied rows and corners with the shared lock, beside the project
lock:
	signoff lock
