import pytest

from initap import sizing


def test_reader_rejects_missing_file(tmp_path):
    with pytest.raises(sizing.SizingError, match="missing"):
        sizing.read_table(tmp_path / "gmid_tt.csv")


def test_reader_rejects_malformed_files(tmp_path):
    good = sizing.write_table(tmp_path / "delay_tt.csv", sizing.DELAY_COLUMNS,
                              [{"flavour": "rvt", "corner": "tt", "nfin": 2, "fanout": 4,
                                "delay_ps": "12.1", "edge_ps": "11.8"}])
    assert sizing.read_table(good)[0]["delay_ps"] == pytest.approx(12.1)
    lines = good.read_text().splitlines()
    cases = {
        "no stamp": lines[1:],
        "other columns": [lines[0], "flavour,corner,nfin,fanout,delay_ps", lines[2]],
        "not a number": [lines[0], lines[1], "rvt,tt,2,4,fast,11.8"],
        "short row": [lines[0], lines[1], "rvt,tt,2,4,12.1"],
        "no rows": lines[:2],
    }
    for label, text in cases.items():
        path = tmp_path / "delay_ss.csv"
        path.write_text("\n".join(text) + "\n")
        with pytest.raises(sizing.SizingError):
            sizing.read_table(path)
        path.unlink()


def test_drive_ordering_at_one_bias(tmp_path):
    """nmos per-fin current at vgs 0.45 V, vds = vdd at tt: positive, and slvt > lvt > rvt."""
    rows = sizing.gmid_rows("tt", tmp_path, vgs=[0.45])
    full = {r["flavour"]: float(r["id_per_fin_a"]) for r in rows
            if r["device"] == "nmos" and float(r["vds"]) == pytest.approx(0.70)}
    assert set(full) == {"lvt", "rvt", "slvt"}
    assert min(full.values()) > 0
    assert full["slvt"] > full["lvt"] > full["rvt"]
    gm_over_id = [float(r["gm_over_id"]) for r in rows]
    assert all(1 < value < 45 for value in gm_over_id)


def test_unknown_corner_fails(tmp_path):
    assert sizing.main(["--corners", "xx", "--out", str(tmp_path)]) == 1
