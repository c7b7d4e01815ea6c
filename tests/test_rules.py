import pytest

from bitcalm.rules import RuleError, load_edges, load_rules


def test_tables_load():
    edges = load_edges()
    rules = load_rules()
    assert (edges.site_width, edges.row_height) == (460, 2720)
    assert rules.poly.spacing == 210
    assert rules.name("licon", "poly_diff_spacing") == "licon.14"


def test_missing_table_fails(tmp_path):
    with pytest.raises(RuleError, match="no such file"):
        load_rules(tmp_path / "none.toml")
    with pytest.raises(RuleError, match="no such file"):
        load_edges(tmp_path / "none.toml")


def test_value_without_rule_name_fails(tmp_path):
    path = tmp_path / "rules.toml"
    path.write_text("[poly]\nwidth = 0.15\n")
    with pytest.raises(RuleError, match="rule name"):
        load_rules(path)


def test_garbled_edges_fail(tmp_path):
    path = tmp_path / "edges.toml"
    path.write_text("[site]\nwidth = 0.46\n")
    with pytest.raises(RuleError, match="missing or malformed"):
        load_edges(path)
    path.write_text("[site\n")
    with pytest.raises(RuleError):
        load_edges(path)


def test_value_off_whole_nm_fails(tmp_path):
    path = tmp_path / "rules.toml"
    path.write_text('[poly]\nwidth = { value = 0.1504, rule = "poly.1a" }\n')
    with pytest.raises(RuleError, match="whole number"):
        load_rules(path)
