# Pad load counted twice behind the channel

## What failed

The front end's headroom deck and the lane's mute deck put `frontend.netlist()`, which carries its own
200 fF pad capacitors, behind `channel.lane()`, whose netlist already ends in the 200 fF pads. Those
decks saw 400 fF on each pad.

## Cause

The pads were written into the front-end netlist for the benches that drive the pad directly (the AC
and noise decks), and the channel gained its own pads later.

## Fix

`frontend.netlist()` takes `pads=False` behind the channel. The headroom, mute and pulse decks use it,
and the AC and noise decks keep the pads. A test checks both forms.
