import pytest

from tools import basic_cell
from tools.basic_cell import CODES, SIGNALS, levels, redirection, x2

ALL_HIGH = levels(*SIGNALS)


def all_high_but(*low):
    return levels(*(name for name in SIGNALS if name not in low))


# X2 PATH
#
# Table 4.5 rows, A00 A10 A20 A30: FW 1 1 1 1, FE 0 1 1 1, EE 0 1 1 0, LN 0 0 0 0.
# With X2BQE clear and ReadEN set the row's source passes, XOR X2BBS.

def test_x2_passes_the_source_of_its_code():
    assert x2("1111", 0, 0, 1, levels("FW")) == 1
    assert x2("0000", 0, 0, 1, levels("LN")) == 1


def test_x2_tells_two_sources_apart():
    # 1111 is FW and 0111 is FE, one bit apart
    assert x2("1111", 0, 0, 1, levels("FE")) == 0
    assert x2("0111", 0, 0, 1, levels("FE")) == 1
    assert x2("0111", 0, 0, 1, levels("FW")) == 0


def test_x2_invert_bit_in_both_senses():
    # 0110 is EE
    assert x2("0110", 0, 0, 1, levels("EE")) == 1
    assert x2("0110", 1, 0, 1, levels("EE")) == 0
    assert x2("0110", 0, 0, 1, all_high_but("EE")) == 0
    assert x2("0110", 1, 0, 1, all_high_but("EE")) == 1


def test_x2_with_qe_set_takes_q_or_qbar():
    # X2BBS 0 takes Q, X2BBS 1 takes Qbar, whatever the code and ReadEN
    assert x2("1111", 0, 1, 1, levels("Q")) == 1
    assert x2("1111", 0, 1, 1, levels("Qbar", "FW")) == 0
    assert x2("1111", 1, 1, 1, levels("Qbar")) == 1
    assert x2("1111", 1, 1, 0, levels("Q", "FW")) == 0


def test_x2_with_read_enable_clear_gives_the_invert_bit():
    # the multiplexer gives 0, so X2 is 0 XOR X2BBS
    assert x2("1111", 0, 0, 0, ALL_HIGH) == 0
    assert x2("1111", 1, 0, 0, ALL_HIGH) == 1


# REDIRECTION
#
# Table 4.8 gives the East output, A00 A10 A20 A30: FW 1110, FS 0110, FN 1010, QW 0010, QS 1100, QN 0100,
# WW 1000, SS 0000, NN 1111.
# West, half a circle: W to E, S to N, N to S. South, a quarter clockwise: W to N, S to W, N to E.

WEST_BY_HAND = {"1110": "FE", "0110": "FN", "1010": "FS", "0010": "QE", "1100": "QN", "0100": "QS",
                "1000": "EE", "0000": "NN", "1111": "SS"}
SOUTH_BY_HAND = {"1110": "FN", "0110": "FW", "1010": "FE", "0010": "QN", "1100": "QW", "0100": "QE",
                 "1000": "NN", "0000": "WW", "1111": "EE"}
UNUSED = ("0001", "0011", "0101", "0111", "1001", "1011", "1101")


@pytest.mark.parametrize("output, table", [("Wout", WEST_BY_HAND), ("Sout", SOUTH_BY_HAND)])
def test_redirection_tables_by_hand(output, table):
    for code, source in table.items():
        assert redirection(output, code, 1, levels(source)) == 1, (output, code, source)
        assert redirection(output, code, 1, all_high_but(source)) == 0, (output, code, source)


def test_redirection_tells_two_sources_apart():
    # Wout 1110 is FE and 0110 is FN
    assert redirection("Wout", "1110", 1, levels("FE")) == 1
    assert redirection("Wout", "1110", 1, levels("FN")) == 0
    assert redirection("Wout", "0110", 1, levels("FN")) == 1
    assert redirection("Wout", "0110", 1, levels("FE")) == 0


def test_unused_codes_give_the_off_level():
    # AOI Wout off at 0, OAI Sout off at 1
    for code in UNUSED:
        assert redirection("Wout", code, 1, ALL_HIGH) == 0
        assert redirection("Sout", code, 1, levels()) == 1


def test_read_enable_clear_selects_nothing():
    assert redirection("Wout", "1110", 0, levels("FE")) == 0
    assert redirection("Sout", "1110", 0, all_high_but("FN")) == 1


@pytest.mark.parametrize("output, own", [("Wout", ("FW", "QW", "WW", "LW")), ("Sout", ("FS", "QS", "SS", "LS"))])
def test_own_direction_never_reaches_its_output(output, own):
    for code in CODES:
        for read_enable in (0, 1):
            for base in (levels(), ALL_HIGH):
                for source in own:
                    toggled = dict(base, **{source: 1 - base[source]})
                    assert redirection(output, code, read_enable, toggled) == \
                        redirection(output, code, read_enable, base), (output, code, source)


def test_off_level_follows_the_form():
    assert basic_cell.RedirectionOutput("Nout", "N", "AOI").off_level == 0
    assert basic_cell.RedirectionOutput("Nout", "N", "OAI").off_level == 1


def test_east_and_north_by_the_same_turning():
    # North, a quarter anticlockwise: W to S, S to E, N to W
    assert basic_cell.RedirectionOutput("Eout", "E", "AOI").table == basic_cell.EAST_TABLE
    north = basic_cell.RedirectionOutput("Nout", "N", "AOI").table
    assert north["1110"] == "FS" and north["0110"] == "FE" and north["1010"] == "FW" and north["1111"] == "WW"


# GARBLED INPUT

@pytest.mark.parametrize("code", ["111", "11110", "11x1", "", 15, None])
def test_code_not_four_bits_raises(code):
    with pytest.raises(ValueError):
        x2(code, 0, 0, 1, levels())
    with pytest.raises(ValueError):
        redirection("Wout", code, 1, levels())


def test_unknown_source_raises():
    with pytest.raises(ValueError):
        levels("FX")
    with pytest.raises(ValueError):
        x2("1111", 0, 0, 1, dict(levels(), FX=1))
    with pytest.raises(ValueError):
        redirection("Sout", "1110", 1, dict(levels(), Fw=0))
    with pytest.raises(ValueError):
        basic_cell.turned("XX", 1)


def test_missing_level_or_unknown_output_raises():
    partial = levels()
    del partial["LN"]
    with pytest.raises(ValueError):
        x2("0000", 0, 0, 1, partial)
    with pytest.raises(ValueError):
        redirection("Xout", "1110", 1, levels())
    with pytest.raises(ValueError):
        x2("1111", 2, 0, 1, levels())
