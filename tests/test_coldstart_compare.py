"""Tests of scripts/coldstart_compare.py's reading of signoff sim's output and its table."""

import coldstart_compare as cc

OUTPUT = """\
coldstart tt fin=660000000.0 vin_pp=0.3: ratio=2, duty_pct=51.75, fin_suppression_db=30.6, h4_suppression_db=26.4, e_r_ps=-2.5, e_f_ps=12.25, settle_duty_pp=0.01, settle_e_r_ps=0.02, settle_e_f_ps=0.05, supply_mw=3.31
doubler tt fin=660000000.0 vin_pp=0.3: supply_mw=3.33, ratio=2, duty_pct=51.86, fin_suppression_db=30.9, h4_suppression_db=25.9, e_r_ps=2, e_f_ps=-12.5, settle_duty_pp=0.02, settle_e_r_ps=0.1, settle_e_f_ps=0.3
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
    # alternate-edge errors compared as magnitudes, whatever their signs
    assert "| 2.5 | 2 | +0.5 |" in rows[("tt", "e_r_ps (magnitude)")]
    assert "| 12.25 | 12.5 | -0.25 |" in rows[("tt", "e_f_ps (magnitude)")]
    assert "| -0.25 |" in rows[("tt", "settle_e_f_ps")]
    # ss_cold: no coldstart run at all (10 figures), and no h4, e or settle figure from the doubler (6)
    assert missing == 16
    assert "missing" in rows[("ss_cold", "h4_suppression_db")]
    assert "schematic" in text


def test_nothing_parsed_is_all_missing():
    text, missing = cc.table(cc.parse("signoff: error: no such bench\n"), ["tt"], [])
    assert missing == 20 and "netlist not reported" in text
