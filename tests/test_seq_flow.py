"""Sequencer flow metric tests."""
import importlib.util
import json
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("seqflow", os.path.join(ROOT, "flow", "seqflow.py"))
sf = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sf)


def write(d, report, route):
    (d / "6_report.json").write_text(json.dumps(report))
    (d / "5_2_route.json").write_text(json.dumps(route))


def test_known_answer(tmp_path):
    write(tmp_path,
          {"finish__timing__setup__ws": 1.54476, "finish__timing__hold__ws": -0.02},
          {"detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 2,
           "detailedroute__route__drc_errors__iter:0": 40})
    assert sf.read_metrics(str(tmp_path)) == (1.54476, -0.02, 5)


@pytest.mark.parametrize("report,route", [
    ({"finish__timing__hold__ws": 0.1},                                   # setup missing
     {"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0}),
    ({"finish__timing__setup__ws": "N/A", "finish__timing__hold__ws": 0.1},
     {"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0}),
    ({"finish__timing__setup__ws": 1.0, "finish__timing__hold__ws": 0.1},
     {"detailedroute__antenna__violating__nets": 0}),                     # DRC count missing
])
def test_missing_figure_fails(tmp_path, report, route):
    write(tmp_path, report, route)
    with pytest.raises(sf.FlowError):
        sf.read_metrics(str(tmp_path))


def test_garbled_or_absent_files_fail(tmp_path):
    with pytest.raises(sf.FlowError):
        sf.read_metrics(str(tmp_path))
    (tmp_path / "6_report.json").write_text('{"finish__timing__setup__ws": 1.0,')
    (tmp_path / "5_2_route.json").write_text("{}")
    with pytest.raises(sf.FlowError):
        sf.read_metrics(str(tmp_path))


def test_missing_netlist_fails(tmp_path):
    assert sf.main(["--netlist", str(tmp_path / "absent.v"), "--build", str(tmp_path)]) != 0
