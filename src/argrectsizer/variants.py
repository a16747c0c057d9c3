"""Variant names, shared by the request and the design file"""

# request name: design name
VARIANTS = {"gate-bulk": "gb", "traditional": "trad", "dc-bulk": "dc"}

# design name: request name
LONG_NAMES = {short: long for long, short in VARIANTS.items()}
