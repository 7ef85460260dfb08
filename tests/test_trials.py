import hashlib
import json
import shutil
import subprocess
import sys

import pytest

from hardcells.trials import drc, flexcell

NAME = "pdkmaster_hc_fill_dh"
GDS_KEY = f"build/trials/{NAME}/{NAME}.gds"


def staged(tmp_path, name=NAME, build=None):
    cell = (build or dict(flexcell.ATTEMPTS)[name])(name)
    return drc.stage(name, cell, tmp_path, tmp_path / "build" / "trials" / name)


def validate(path, cwd):
    return subprocess.run(["signoff", "validate", str(path)], cwd=cwd, capture_output=True, text=True)


# STAGING

def test_staging_writes_every_view(tmp_path):
    config = staged(tmp_path)
    folder = tmp_path / config.parent
    assert config.as_posix() == f"build/trials/{NAME}/{NAME}.toml"
    assert {path.name for path in folder.iterdir()} == {f"{NAME}.{ext}" for ext in ("gds", "cdl", "lef", "toml")}
    assert f".SUBCKT {NAME} VDD VSS\n" in (folder / f"{NAME}.cdl").read_text()
    assert "CLASS CORE SPACER ;" in (folder / f"{NAME}.lef").read_text()
    text = (tmp_path / config).read_text()
    assert f'layout = "{GDS_KEY}"' in text and 'tap = "hc_tap_dh"' in text


@pytest.mark.skipif(shutil.which("signoff") is None, reason="signoff is not on PATH")
def test_staged_configuration_passes_validate(tmp_path):
    run = validate(staged(tmp_path), tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr


@pytest.mark.skipif(shutil.which("signoff") is None, reason="signoff is not on PATH")
def test_garbled_configuration_fails_validate(tmp_path):
    config = tmp_path / staged(tmp_path)
    config.write_text(config.read_text().replace('tap = "hc_tap_dh"', "tap = 3"))
    assert validate(config, tmp_path).returncode != 0


def test_factory_circuit_fills_both_rows(tmp_path):
    name = "flexcell_kit_inv_x1"
    cdl = (tmp_path / staged(tmp_path, name)).with_suffix(".cdl").read_text()
    assert f".SUBCKT {name} VDD VSS I NQ\n" in cdl
    assert "Xlower VDD VSS I NQ inv_0\n" in cdl and "Xupper VDD VSS upper_i upper_nq inv_0\n" in cdl
    assert ".subckt inv_0 vdd vss i nq" in cdl


def test_missing_pin_label_fails_staging(tmp_path):
    def unlabelled(name):
        cell = flexcell.primitive_fill()
        texts = cell.cell.shapes(cell.index["Metal1.text"])
        for shape in list(texts.each()):
            if shape.text.string == "VDD":
                texts.erase(shape)
        return cell
    with pytest.raises(drc.TrialError, match="no pin label for VDD"):
        staged(tmp_path, build=unlabelled)


def test_folder_outside_the_root_fails(tmp_path):
    with pytest.raises(drc.TrialError, match="not inside the project root"):
        drc.stage(NAME, flexcell.primitive_fill(), tmp_path / "root", tmp_path / "elsewhere")


# REPORT

def report(tmp_path, items, status=None, name=NAME, gds=b"GDS", digest=None):
    (tmp_path / "cell.gds").write_bytes(gds)
    if status is None:
        status = "pass" if all(item["status"] == "pass" for item in items) else "fail"
    data = {"name": name, "verdict": "PARTIAL",
            "checks": {"drc": {"status": status, "seconds": 15.2, "items": items}},
            "inputs": {GDS_KEY: digest or hashlib.sha256(gds).hexdigest()}}
    path = tmp_path / "report.json"
    path.write_text(json.dumps(data))
    return path


def item(name, status="pass", text="no violation"):
    return {"name": name, "status": status, "text": text}


def failure(rule, count, cell=NAME):
    return item(f"{cell}/{rule}", "fail", f"KLayout: {count} of 'rule' at (0.63, 7.276)")


def read(path, tmp_path):
    return drc.read_report(path, NAME, GDS_KEY, tmp_path / "cell.gds")


CLEAN = [item(NAME), item("hc_tap_dh")]


def test_clean_report(tmp_path):
    result = read(report(tmp_path, CLEAN), tmp_path)
    assert (result.status, result.rules, result.seconds) == ("pass", [], 15.2)


def test_rule_counts_by_count(tmp_path):
    items = [failure("Cnt.b", 8), failure("pSD.b", 4), failure("Act.c", 48, "hc_tap_dh"), item("hc_tap_dh")]
    result = read(report(tmp_path, items), tmp_path)
    assert result.status == "fail"
    assert result.rules == [("hc_tap_dh/Act.c", 48), ("Cnt.b", 8), ("pSD.b", 4)]


def test_one_violation_is_counted(tmp_path):
    result = read(report(tmp_path, [failure("Gat.b", 1), item("hc_tap_dh")]), tmp_path)
    assert result.rules == [("Gat.b", 1)]


@pytest.mark.parametrize("items, status, match", [
    ([failure("Gat.b", 0), item("hc_tap_dh")], "fail", "Gat.b"),
    ([item(f"{NAME}/Gat.b", "fail", "Magic: spacing"), item("hc_tap_dh")], "fail", "Magic"),
    ([item(NAME, "error", "lef of x: there is no file"), item("hc_tap_dh")], "error", "no file"),
    ([failure("Gat.b", 2), item("hc_tap_dh")], "pass", "status 'pass'"),
    (CLEAN, "fail", "status 'fail'"),
    ([item("hc_tap_dh")], "pass", "not " + NAME),
    ([item(NAME)], "pass", "beside hc_tap_dh"),
    ([], "pass", "no cell"),
])
def test_unread_report_fails(tmp_path, items, status, match):
    with pytest.raises(drc.TrialError, match=match):
        read(report(tmp_path, items, status), tmp_path)


def test_missing_report_fails(tmp_path):
    (tmp_path / "cell.gds").write_bytes(b"GDS")
    with pytest.raises(drc.TrialError, match="no report"):
        read(tmp_path / "report.json", tmp_path)


def test_garbled_report_fails(tmp_path):
    path = report(tmp_path, CLEAN)
    path.write_text(path.read_text()[:-40])
    with pytest.raises(drc.TrialError, match="not a signoff report"):
        read(path, tmp_path)


def test_report_without_drc_fails(tmp_path):
    path = report(tmp_path, CLEAN)
    data = json.loads(path.read_text())
    del data["checks"]["drc"]
    path.write_text(json.dumps(data))
    with pytest.raises(drc.TrialError, match="not a signoff report"):
        read(path, tmp_path)


def test_report_with_garbled_time_fails(tmp_path):
    path = report(tmp_path, CLEAN)
    path.write_text(path.read_text().replace("15.2", '"15 s"'))
    with pytest.raises(drc.TrialError, match="no number"):
        read(path, tmp_path)


def test_report_of_another_cell_fails(tmp_path):
    with pytest.raises(drc.TrialError, match="judges hc_fill_dh"):
        read(report(tmp_path, CLEAN, name="hc_fill_dh"), tmp_path)


def test_report_of_another_layout_fails(tmp_path):
    with pytest.raises(drc.TrialError, match="not made from the staged"):
        read(report(tmp_path, CLEAN, digest=hashlib.sha256(b"older GDS").hexdigest()), tmp_path)


# SUMMARY

# A stand-in for signoff that leaves a clean, a garbled or no report, and exits 0.
FAKE_SIGNOFF = """\
import hashlib, json, pathlib, sys
config = pathlib.Path(sys.argv[2])
name = config.stem
out = pathlib.Path("build/signoff") / name
out.mkdir(parents=True, exist_ok=True)
gds = config.parent / f"{name}.gds"
items = [{"name": name, "status": "pass", "text": "no violation"},
         {"name": "hc_tap_dh", "status": "pass", "text": "no violation"}]
data = {"name": name, "checks": {"drc": {"status": "pass", "seconds": 1.0, "items": items}},
        "inputs": {gds.as_posix(): hashlib.sha256(gds.read_bytes()).hexdigest()}}
text = json.dumps(data)
if "MODE" == "garbled":
    (out / "report.json").write_text(text[:len(text) // 2])
elif "MODE" == "clean":
    (out / "report.json").write_text(text)
print("SIGNOFF PARTIAL")
"""


def summary(tmp_path, monkeypatch, capsys, mode):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    fake = bin_dir / "signoff"
    fake.write_text(f"#!{sys.executable}\n" + FAKE_SIGNOFF.replace("MODE", mode))
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}:/usr/bin:/bin")
    monkeypatch.chdir(tmp_path)

    # A clean report of the same layout from an earlier run must not stand for this one.
    if mode != "clean":
        earlier = tmp_path / "build" / "signoff" / NAME
        earlier.mkdir(parents=True)
        gds = tmp_path / "earlier.gds"
        flexcell.primitive_fill().write(gds)
        report(earlier, CLEAN, gds=gds.read_bytes())

    status = drc.main(["build/trials"], [(NAME, lambda name: flexcell.primitive_fill())])
    lines = capsys.readouterr().out.splitlines()
    return status, [line.split() for line in lines if line.startswith(NAME)]


def test_clean_run_prints_a_clean_cell(tmp_path, monkeypatch, capsys):
    status, rows = summary(tmp_path, monkeypatch, capsys, "clean")
    assert status == 0
    assert rows == [[NAME, "0.48", "pass", "1"]]


@pytest.mark.parametrize("mode", ["garbled", "missing"])
def test_unread_report_fails_the_summary(tmp_path, monkeypatch, capsys, mode):
    status, rows = summary(tmp_path, monkeypatch, capsys, mode)
    assert status == 1
    assert len(rows) == 1 and rows[0][2] == "error" and "pass" not in rows[0]


def test_build_error_is_printed(tmp_path, monkeypatch, capsys):
    def broken(name):
        raise AssertionError
    monkeypatch.chdir(tmp_path)
    status = drc.main(["build/trials"], [("broken", broken)])
    rows = [line.split() for line in capsys.readouterr().out.splitlines() if line.startswith("broken")]
    assert status == 0
    assert rows == [["broken", "-", "build", "-", "AssertionError:", "no", "message"]]
