"""Sign-off corner reader tests"""

import pytest

from edtile.characterise import corners


def test_the_locked_corners_are_read_in_order():
    read = corners.read_corners()
    print("corners:", read)
    assert list(read) == ["typ_3p3V_25C", "slow_3p0V_125C"]
    assert read["slow_3p0V_125C"] == corners.Corner("slow_3p0V_125C", "ss", 3.0, 125.0)


@pytest.mark.parametrize("text,message", [
    (None, "missing"),
    ("[[corner]\nname = 1", "not readable"),
    ("[[corner]]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 3.3\n", "not readable"),
    ("[[corner]]\nname = \"tt\"\nprocess = \"tt\"\nvdd = \"high\"\ntemp = 25\n", "not readable"),
    ("kind = \"cells\"\n", "no corner"),
])
def test_a_missing_or_garbled_limits_file_fails(tmp_path, text, message):
    path = tmp_path / "nokit.limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(corners.CornerError, match=message) as failure:
        corners.read_corners(path)
    print(failure.value)
    assert str(path) in str(failure.value)
