# Hand-written starting sizes from the schematic probe point; the optimiser will regenerate this module.
# Widths and lengths in um.

CHOSEN = {
    "pd": (0.84, 0.15),
    "pu": (0.42, 0.15),
    "pg": (0.42, 0.15),
}
