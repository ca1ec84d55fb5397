"""Tests of scripts/coldstart_compare.py's reading of signoff sim's output and its table."""

import coldstart_compare as cc

OUTPUT = """\
coldstart tt fin=660000000.0 vin_pp=0.3: ratio=2, duty_pct=51.75, fin_suppression_db=30.6, h4_suppression_db=26.4, supply_mw=3.31
doubler tt fin=660000000.0 vin_pp=0.3: supply_mw=3.33, ratio=2, duty_pct=51.86, fin_suppression_db=30.9, h4_suppression_db=25.9
doubler ss_cold fin=660000000.0 vin_pp=0.3: supply_mw=2.9, ratio=1.1, duty_pct=85.1, fin_suppression_db=2.5
row duty, missed on the schematic: 85.1 % (from 44 to 56) at ss_cold fin=660000000.0 vin_pp=0.3
Not a sign-off. Schematic of insdbl_inbuf; runs in build/signoff/coldstart/spec
"""


def test_parse_reads_each_run():
    runs = cc.parse(OUTPUT)
    assert set(runs) == {("coldstart", "tt"), ("doubler", "tt"), ("doubler", "ss_cold")}
    assert runs[("coldstart", "tt")]["duty_pct"] == 51.75
    assert runs[("doubler", "tt")]["h4_suppression_db"] == 25.9
    assert "h4_suppression_db" not in runs[("doubler", "ss_cold")]


def test_table_differences_in_both_orders_and_missing():
    text, missing = cc.table(cc.parse(OUTPUT), ["tt", "ss_cold"], ["schematic"])
    rows = {tuple(cell.strip() for cell in line.strip("|").split("|")[:2]): line for line in text.splitlines()
            if line.startswith("| ")}
    assert "| -0.11 |" in rows[("tt", "duty_pct")]
    assert "| +0.5 |" in rows[("tt", "h4_suppression_db")]
    assert "| -0.3 |" in rows[("tt", "fin_suppression_db")]
    # ss_cold: no coldstart run at all (5 figures) and no h4 from the doubler (1)
    assert missing == 6
    assert "missing" in rows[("ss_cold", "h4_suppression_db")]
    assert "schematic" in text


def test_nothing_parsed_is_all_missing():
    text, missing = cc.table(cc.parse("signoff: error: no such bench\n"), ["tt"], [])
    assert missing == 10 and "netlist not reported" in text
