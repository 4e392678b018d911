PYTHON ?= python3
STAMP := build/.setup

.PHONY: all setup channel cells test lane-tt blocks-tt signoff pending clean

all: channel cells

$(STAMP): requirements.txt
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt
	mkdir -p build && touch $@

setup: $(STAMP)

# CHANNEL
# signoff's rebuilt check compares the fresh fit with the committed netlist.
channel: $(STAMP)
	mkdir -p build/channel
	$(PYTHON) channel/make_channel.py --out build/channel/channel.spice

# CELLS
# signoff's rebuilt check compares each fresh cell with the committed one.
cells: $(STAMP)
	mkdir -p build/cells
	$(PYTHON) cells/gen/delay.py --out build/cells/delay.spice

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
