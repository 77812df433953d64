import pytest

from molpad import configuration, sim_status

# configuration files

def write(folder, name, text):
    (folder / name).write_text(text)
    return name


def test_corners_of_the_project():
    assert configuration.corner_names("signoff/molpad.toml") == ["tt", "ss", "ss_hot", "ff", "ff_hot_high"]
    assert configuration.corner_names("benches/crossings.toml") == [
        "tt", "ss", "ss_hot", "ff", "ff_hot_high", "ff_hot_low", "ss_bcs", "ff_wcs"]


def test_included_corners_come_first(tmp_path):
    write(tmp_path, "inner.toml", '[[corner]]\nname = "slow"\n')
    write(tmp_path, "middle.toml", 'include = "inner.toml"\n[[corner]]\nname = "fast"\n')
    name = write(tmp_path, "outer.toml", 'include = ["middle.toml"]\n[[corner]]\nname = "hot"\n')
    assert configuration.corner_names(name, tmp_path) == ["slow", "fast", "hot"]
    configuration.check_corner("fast", name, tmp_path)
    with pytest.raises(configuration.ConfigurationError, match="nokit"):
        configuration.check_corner("nokit", name, tmp_path)


@pytest.mark.parametrize("text", [
    'include = "absent.toml"\n',
    '[[corner]\nname = "tt"\n',
    '[[corner]]\nprocess = "tt"\n',
    'kind = "models"\n',
])
def test_missing_or_garbled_configuration_fails(tmp_path, text):
    name = write(tmp_path, "broken.toml", text)
    with pytest.raises(configuration.ConfigurationError):
        configuration.corner_names(name, tmp_path)


def test_row_codes():
    assert configuration.row_codes({"at": {"code": 7}}) == {7}
    assert configuration.row_codes({"at": {"code": [0, 7]}}) == {0, 7}
    assert configuration.row_codes({}) is None
    rows = configuration.bench_rows("sparams", "signoff/molpad.toml")
    assert set(rows) == {"gain", "rollett_k", "s22_stretch"}


# make sim below code 7

SPARAMS_CODE_0 = """\
sparams tt code=0.0: idd_ma=18.819, gain_db=6.2373, s11_db=-11.035, s22_db=-3.7097, k_min=47272
row gain, missed on the schematic: 6.237261 dB (at least 12) at tt code=0.0
row rollett_k, met on the schematic: 47271.83 (at least 1) at tt code=0.0
row s22_stretch, missed on the schematic: -3.709692 dB (at most -10) at tt code=0.0
Not a sign-off. Schematic of constant_gm_bias, aux_bias, gain_stage, stage_tank, output_coupling and 1 more
"""


@pytest.fixture
def sparams_rows():
    return configuration.bench_rows("sparams", "signoff/molpad.toml")


def test_a_code_7_row_missed_at_code_0_passes(sparams_rows):
    passed, lines = sim_status.verdict(SPARAMS_CODE_0, 0, 1, sparams_rows)
    assert passed
    assert any(line.startswith("row gain reads missed against its limit at code 7") for line in lines)


def test_a_row_held_at_code_0_that_is_missed_fails(sparams_rows):
    text = SPARAMS_CODE_0.replace("row rollett_k, met", "row rollett_k, missed")
    passed, lines = sim_status.verdict(text, 0, 1, sparams_rows)
    assert not passed and lines == ["row rollett_k missed at code 0, where it holds"]
    assert sim_status.verdict(text, 3, 1, sparams_rows)[0]


@pytest.mark.parametrize("text, status", [
    (SPARAMS_CODE_0.replace("row gain, missed on the schematic: 6.237261 dB (at least 12)",
                            "row gain, not measured: 1 of 1 runs gave no value"), 1),
    ("\n".join(line for line in SPARAMS_CODE_0.splitlines() if "rollett_k" not in line), 1),
    ("SIGNOFF ERROR: there is no file build/layout/output_stage.gds\n", 2),
    ("", 1),
    (SPARAMS_CODE_0.replace("missed", "met"), 1),
    (SPARAMS_CODE_0.replace("row s22_stretch, missed", "row s22_stretch, undecided"), 1),
])
def test_a_bench_that_did_not_run_fails(sparams_rows, text, status):
    passed, lines = sim_status.verdict(text, 0, status, sparams_rows)
    assert not passed and lines


def test_a_clean_exit_passes(sparams_rows):
    assert sim_status.verdict("", 0, 0, sparams_rows) == (True, [])


def test_the_command_line(tmp_path, capsys):
    log = tmp_path / "sparams.txt"
    log.write_text(SPARAMS_CODE_0)
    assert sim_status.main([str(log), "--bench", "sparams", "--code", "0", "--status", "1"]) == 0
    assert sim_status.main([str(tmp_path / "absent.txt"), "--bench", "sparams", "--code", "0", "--status", "1"]) == 1
    assert sim_status.main(["--bench", "nokit", "--code", "0", "--explain"]) == 1
    assert sim_status.main(["--bench", "sparams", "--code", "0", "--explain"]) == 0
    assert "code 7 for gain and s22_stretch, and codes 0 and 7 for rollett_k" in capsys.readouterr().out
