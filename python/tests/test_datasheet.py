from jarasyncsar.datasheet import place_name, table


def test_place_names():
    assert place_name("tt") == "tt"
    assert place_name("ss temp=-40") == "ss at -40 C"
    assert place_name("ss incm_v=0.8 temp=-40.0") == "ss at -40 C, input CM 0.8 V"
    assert place_name("ff follow_codes=1 incm_v=1.0") == "ff, codes as converted, input CM 1 V"


def test_one_figure_away_from_tt_is_a_bound():
    rows = {"dc_levels_input_cm": {"figure": "dc_levels_input_cm.max_error_lsb", "max": 1.0, "unit": "LSB"},
            "power": {"figure": "power.power_uw", "max": 300, "unit": "uW"}}
    values = {"dc_levels_input_cm": [("ss incm_v=0.8", 0.576)], "power": [("tt", 206.1)]}
    lines = table(values, rows).splitlines()
    assert lines[2] == "| dc_levels_input_cm | dc_levels_input_cm.max_error_lsb | ss, input CM 0.8 V |  |  | 0.576 | <= 1 | LSB | extracted |"
    assert lines[3] == "| power | power.power_uw | tt |  | 206.1 |  | <= 300 | uW | extracted |"
