# Bench levels shared by the decks. VTT is fixed at its typical-corner value, 0.2 V above the TIA's
# typical input common mode, and is not moved at the other corners because the host does not follow ours.
VTT = 0.79  # the TIA sits at 0.59 V at tt
TAIL = 8e-3
UI = 500e-12
PAD_CAP = 200e-15
MIDDLE_DELAY = 64
AGGRESSOR_SEEDS = (0x1234567, 0x5A5A5A5)
