from publish import results

SPECS = [
    {"name": "logic_failures", "figure": "logic.failures", "max": 0, "corners": ["tt"]},
    {"name": "flow_drc", "figure": "flow.drc_violations", "max": 0, "corners": ["tt"]},
    {"name": "model_agreement", "figure": "model.period_err_pct", "min": -2, "max": 2},
    {"name": "clock_typical", "figure": "clock.freq_err_pct", "min": -2, "max": 2},
]


def record(name, where, value, netlist):
    return {"row": name, "where": where, "value": value, "netlist": netlist}


def test_logic_rows_name_the_logic_and_the_others_their_netlist():
    values = {
        "logic_failures": [record("logic_failures", "tt", "0", "layout")],
        "flow_drc": [record("flow_drc", "tt", "0", "layout")],
        "model_agreement": [record("model_agreement", "slow temp=125", "-0.2", "layout")],
        "clock_typical": [record("clock_typical", "tt", "-0.5", "schematic")],
    }
    lines = results.table(values, SPECS, "CI").splitlines()[2:]
    sources = [line.split(" | ")[5] for line in lines]
    assert sources == ["logic on the model", "routed logic", "model on the extracted core", "schematic"]
