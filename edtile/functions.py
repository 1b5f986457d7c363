"""Inputs and functions of the PFAL cells"""

# the inputs of each power-clocked cell, in the order of its word
INPUTS = {
    "pfal_buf": ("A",),
    "pfal_and2": ("A", "B"),
    "pfal_xor2": ("A", "B"),
    "pfal_mux2": ("A", "B", "S"),
    "spare_pfal_and2": ("A", "B"),
}

FUNCTIONS = {
    "pfal_buf": lambda a: a,
    "pfal_and2": lambda a, b: a & b,
    "pfal_xor2": lambda a, b: a ^ b,
    "pfal_mux2": lambda a, b, s: b if s else a,
    "spare_pfal_and2": lambda a, b: a & b,
}


def function(cell, word):
    """The bit of Y for a word of the cell's inputs."""
    if cell not in FUNCTIONS:
        raise ValueError(f"no function known for {cell}")
    if len(word) != len(INPUTS[cell]):
        raise ValueError(f"{cell} takes a word of {len(INPUTS[cell])} bits ({' '.join(INPUTS[cell])}), got {word}")
    return FUNCTIONS[cell](*word)
