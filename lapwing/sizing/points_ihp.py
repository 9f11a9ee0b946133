# Hand-written starting sizes from the schematic probe point; the optimiser will regenerate this module.
# Widths and lengths in um.

CHOSEN = {
    "pd": (0.30, 0.13),
    "pu": (0.15, 0.13),
    "pg": (0.15, 0.13),
}
