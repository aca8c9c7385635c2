CONFIG = signoff/tahbias.toml
CORNER = tt
BENCHES = sparam compress burst pdown pd_sw

.PHONY: all test signoff lock lock-copy plots $(BENCHES)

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

# the locked rows and corners are copied in from beside the project, never edited, and committed
lock-copy:
	rsync -rl --exclude pending ../shared/lock/ .

# compares the copied rows and corners with the shared lock
lock:
	signoff lock
