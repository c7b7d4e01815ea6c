import pytest

from bitcalm.char import kit

HEADER = """library ("small") {
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 49;
    output_threshold_pct_rise : 48;
    output_threshold_pct_fall : 47;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 10;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 70;
    slew_derate_from_library : 0.5;
"""


def cell(name, index_2='index_2 ("0.001, 0.01");', table="cell_rise"):
    return f"""    cell ("{name}") {{
        pin ("Y") {{
            timing () {{
                {table} ("t") {{ index_1 ("0.01, 0.1"); {index_2} values ("1, 2", "3, 4"); }}
            }}
        }}
    }}
"""


def write(tmp_path, *cells, header=HEADER, end="}\n"):
    path = tmp_path / "small.lib"
    path.write_text(header + "".join(cells) + end)
    return path


def test_thresholds_from_header(tmp_path):
    limits = kit.thresholds(kit.read(write(tmp_path, cell("one")), ["one"]))
    assert limits == kit.Thresholds(50, 49, 48, 47, 20, 10, 80, 70, 0.5)


def test_missing_threshold_fails(tmp_path):
    header = HEADER.replace("    slew_upper_threshold_pct_fall : 70;\n", "")
    library = kit.read(write(tmp_path, cell("one"), header=header), ["one"])
    with pytest.raises(kit.KitError, match="slew_upper_threshold_pct_fall"):
        kit.thresholds(library)


def test_loads_is_index_2(tmp_path):
    library = kit.read(write(tmp_path, cell("one"), cell("two", 'index_2 ("0.002, 0.02, 0.2");')), ["one", "two"])
    assert kit.loads(library, "one") == [0.001, 0.01]
    assert kit.loads(library, "two") == [0.002, 0.02, 0.2]


@pytest.mark.parametrize("index_2", ["", 'index_2 ("0.01, 0.001");', 'index_2 ("0.01, 0.01");',
                                     'index_2 ("0.01");', 'index_2 ("0.1, x");'])
def test_bad_load_index_fails(tmp_path, index_2):
    library = kit.read(write(tmp_path, cell("one", index_2)), ["one"])
    with pytest.raises(kit.KitError, match="index_2"):
        kit.loads(library, "one")


def test_missing_cell_fails(tmp_path):
    with pytest.raises(kit.KitError, match="no cell two"):
        kit.read(write(tmp_path, cell("one")), ["one", "two"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(kit.KitError, match="no such file"):
        kit.read(tmp_path / "none.lib", ["one"])


def test_unclosed_cell_fails(tmp_path):
    path = write(tmp_path, cell("one"), cell("two").rstrip().rstrip("}"), end="")
    with pytest.raises(kit.KitError, match="two is not closed"):
        kit.read(path, ["one", "two"])


def test_loads_of_cell_not_read_fails(tmp_path):
    library = kit.read(write(tmp_path, cell("one"), cell("two")), ["one"])
    with pytest.raises(kit.KitError, match="no cell two"):
        kit.loads(library, "two")


def test_loads_falls_back_to_cell_fall(tmp_path):
    library = kit.read(write(tmp_path, cell("one", table="cell_fall")), ["one"])
    assert kit.loads(library, "one") == [0.001, 0.01]


def test_kit_loads_are_seven_rising():
    names = ["sky130_fd_sc_hd__mux2_1", "sky130_fd_sc_hd__einvp_1"]
    library = kit.read(kit.path(), names)
    mux, einvp = (kit.loads(library, name) for name in names)
    assert len(mux) == len(einvp) == 7
    assert mux == sorted(set(mux)) and einvp == sorted(set(einvp))
    assert (mux[0], mux[-1]) == (0.0005, 0.173045)
