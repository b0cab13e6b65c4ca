import pytest

from values import ValuesError, read_records

HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_good_file(tmp_path):
    path = write(tmp_path, HEADER + "gain60,tt,-0.08,dB,schematic\n\n"
                                    "cmrr,fast_hot sample 2,50.3,dB,layout\n")
    assert read_records(path) == [
        {"row": "gain60", "where": "tt", "value": "-0.08", "unit": "dB", "netlist": "schematic",
         "line": 2},
        {"row": "cmrr", "where": "fast_hot sample 2", "value": "50.3", "unit": "dB",
         "netlist": "layout", "line": 4},
    ]


@pytest.mark.parametrize("text", [
    HEADER + "gain60,tt,-0.08,dB,schematic\ngain60,slow_cold,-0.09,dB\n",   # field missing
    HEADER + "gain60,tt,-0.08,dB,schematic,extra\n",                        # field too many
    HEADER + 'gain60,tt,"-0.08,dB,schematic\n',                            # open quote
    "row;where;value;unit;netlist\ngain60;tt;-0.08;dB;schematic\n",         # other delimiter
    HEADER,                                                                 # no figures
    "",
])
def test_garbled_file_fails(tmp_path, text):
    with pytest.raises(ValuesError):
        read_records(write(tmp_path, text))


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValuesError):
        read_records(tmp_path / "values.csv")
