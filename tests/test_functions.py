"""Tests of the cells' inputs and functions"""

import itertools

import pytest

from edtile import functions

# written out by hand, one row per cell in the order of its word
TRUTH = {
    "pfal_buf": "01",
    "pfal_and2": "0001",
    "pfal_xor2": "0110",
    "spare_pfal_and2": "0001",
    "pfal_mux2": "00011011",
}


@pytest.mark.parametrize("cell", sorted(TRUTH))
def test_every_word_of_every_cell(cell):
    words = list(itertools.product((0, 1), repeat=len(functions.INPUTS[cell])))
    found = "".join(str(functions.function(cell, word)) for word in words)
    print(f"{cell} over {' '.join(functions.INPUTS[cell])}: {found}")
    assert found == TRUTH[cell]


def test_every_cell_has_inputs_and_a_function():
    assert set(functions.INPUTS) == set(functions.FUNCTIONS) == set(TRUTH)


@pytest.mark.parametrize("word", [(1,), (1, 0, 1)])
def test_word_of_the_wrong_length_fails(word):
    with pytest.raises(ValueError, match="takes a word of 2 bits"):
        functions.function("pfal_xor2", word)


def test_unknown_cell_fails():
    with pytest.raises(ValueError, match="no function known for pfal_nand3"):
        functions.function("pfal_nand3", (1, 1, 1))
