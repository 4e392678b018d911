PYTHON ?= python3
STAMP := build/.setup

.PHONY: all setup channel test lane-tt blocks-tt signoff pending clean

all: channel

$(STAMP): requirements.txt
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt
	mkdir -p build && touch $@

setup: $(STAMP)

# CHANNEL
# The committed netlist must equal a fresh fit, so a hand edit or a stale file fails the build.
channel: $(STAMP)
	mkdir -p build/channel
	$(PYTHON) channel/make_channel.py --out build/channel/channel.spice
	cmp build/channel/channel.spice channel/channel.spice

test: $(STAMP)
	$(PYTHON) -m pytest -q tests

lane-tt: $(STAMP) channel
	signoff sim signoff/lane.toml lane --corner tt

blocks-tt: $(STAMP) channel
	signoff sim signoff/lane.toml blocks --corner tt

signoff: $(STAMP) channel
	signoff run signoff/lane.toml

pending:
	@cat signoff/pending

clean:
	rm -rf build
