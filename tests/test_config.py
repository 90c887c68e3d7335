"""Build configuration"""

import os
import re
import subprocess

import pytest

from quvana import config, paths

CASES = paths.ROOT / "tests" / "cases" / "config"


def test_ci_configuration():
    print("reading signoff/asap7_ci.toml")
    facts = config.build_facts(paths.SIGNOFF / "asap7_ci.toml")
    print(facts)
    assert facts["kit"] == "asap7"
    assert facts["cells"] == ["INVx8_ASAP7_75t_R", "INVx8_ASAP7_75t_SL"]
    assert facts["corners"] == ["tt", "ss"]
    assert facts["unbuilt"] == ["ff"]
    assert facts["builds"] == [("tt", "INVx8_ASAP7_75t_R"), ("tt", "INVx8_ASAP7_75t_SL"), ("ss", "INVx8_ASAP7_75t_R"),
                               ("ss", "INVx8_ASAP7_75t_SL")]


def test_a_cell_is_built_where_its_flavour_library_is_listed():
    print("reading a configuration whose tt lists only the R library")
    facts = config.build_facts(CASES / "sl_at_ss_only.toml")
    assert facts["builds"] == [("tt", "INVx8_ASAP7_75t_R"), ("ss", "INVx8_ASAP7_75t_R"), ("ss", "INVx8_ASAP7_75t_SL")]

    print("reading a configuration that lists both flavours at both corners")
    facts = config.build_facts(CASES / "two_flavours.toml")
    assert [build for build in facts["builds"] if build[0] == "tt"] == [
        ("tt", "INVx8_ASAP7_75t_R"), ("tt", "INVx8_ASAP7_75t_SL"), ("tt", "NAND2xp33_ASAP7_75t_R")]


def test_corners_and_flavours_in_order():
    print("reading a configuration with two flavours and two built corners")
    facts = config.build_facts(CASES / "two_flavours.toml")
    assert facts["flavours"] == ["R", "SL"]
    assert facts["corners"] == ["tt", "ss"]


@pytest.mark.parametrize(
    "case, message",
    [
        ("misspelt.toml", "misspelt.toml: cannot be read"),
        ("empty.toml", "empty.toml: empty configuration"),
        ("garbled.toml", "garbled.toml: "),
        ("nokit.toml", "unknown kit 'nokit'"),
        ("no_lib.toml", "no \\[\\[corner\\]\\] has a lib"),
        ("no_cells.toml", "cells lists no cell"),
        ("stray_lib.toml", "corner tt lists build/lib/quvana_asap7_L_tt.lib, which is no merged library"),
    ],
)
def test_configuration_that_cannot_be_built(case, message):
    print("reading", case)
    with pytest.raises(config.ConfigError, match=message) as failure:
        config.build_facts(CASES / case)
    print(failure.value)


def test_include_that_overrides_a_value(tmp_path):
    print("including the limits and setting another kit")
    case = tmp_path / "override.toml"
    case.write_text('include = "signoff/asap7.limits.toml"\nkit = "nokit"\n[library]\ncells = ["INVx8_ASAP7_75t_R"]\n')
    with pytest.raises(config.ConfigError, match="kit = 'nokit' overrides 'asap7'"):
        config.build_facts(case)


# Make
def make(*arguments):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("MAKE")}
    return subprocess.run(["make", "-n", *arguments], cwd=paths.ROOT, capture_output=True, text=True,
                          env=environment)


@pytest.mark.parametrize("goal", ["liberty", "own-checks", "signoff", "grids"])
@pytest.mark.parametrize("case", ["misspelt.toml", "empty.toml", "nokit.toml", "no_lib.toml"])
def test_make_stops_on_a_bad_configuration(goal, case):
    print(f"make -n {goal} with", case)
    result = make(goal, f"CONFIG=tests/cases/config/{case}")
    print(result.stderr.strip())
    assert result.returncode == 2
    assert f"configuration tests/cases/config/{case} cannot be built" in result.stderr
    assert "config: " in result.stderr and "Traceback" not in result.stderr


def test_make_passes_the_kit_and_cells():
    print("make -n liberty with the CI configuration")
    result = make("liberty")
    assert result.returncode == 0, result.stderr
    builds = "tt:INVx8_ASAP7_75t_R tt:INVx8_ASAP7_75t_SL ss:INVx8_ASAP7_75t_R ss:INVx8_ASAP7_75t_SL"
    assert f"for build in {builds}; do" in result.stdout
    assert "quvana.char ${build#*:} --kit asap7 --corner ${build%%:*}" in result.stdout
    merges = re.findall(r"quvana\.liberty\.merge ([^|]*?) \|\| exit 1", result.stdout)
    assert merges == [
        "--kit asap7 --flavour R --corner tt --cell INVx8_ASAP7_75t_R",
        "--kit asap7 --flavour SL --corner tt --cell INVx8_ASAP7_75t_SL",
        "--kit asap7 --flavour R --corner ss --cell INVx8_ASAP7_75t_R",
        "--kit asap7 --flavour SL --corner ss --cell INVx8_ASAP7_75t_SL",
    ]

    print("make -n liberty narrowed to the SL cell at ss")
    result = make("liberty", "CELLS=INVx8_ASAP7_75t_SL", "CORNERS=ss")
    assert result.returncode == 0, result.stderr
    assert "for build in ss:INVx8_ASAP7_75t_SL; do" in " ".join(result.stdout.split())
    assert "--flavour SL --corner ss --cell INVx8_ASAP7_75t_SL" in result.stdout and "--flavour R" not in result.stdout


@pytest.mark.parametrize(
    "goal, arguments, message",
    [
        ("liberty", ["CELLS=NOPE_ASAP7_75t_R", "CORNERS=tt"],
         "CELLS names NOPE_ASAP7_75t_R, which signoff/asap7_ci.toml does not configure"),
        ("liberty", ["CORNERS=xx"], "CORNERS names xx, which signoff/asap7_ci.toml does not configure"),
        ("liberty", ["CORNERS=ff"], "CORNERS names ff, at which signoff/asap7_ci.toml builds no cell"),
        ("liberty", ["CONFIG=tests/cases/config/sl_at_ss_only.toml", "CELLS=INVx8_ASAP7_75t_SL", "CORNERS=tt"],
         "CELLS names INVx8_ASAP7_75t_SL, which is not built at tt (tests/cases/config/sl_at_ss_only.toml builds"
         " it at ss)"),
        ("liberty", ["CONFIG=tests/cases/config/sl_at_ss_only.toml", "CELLS=INVx8_ASAP7_75t_SL", "CORNERS=tt ss"],
         "CORNERS names tt, at which tests/cases/config/sl_at_ss_only.toml builds none of INVx8_ASAP7_75t_SL"),
        ("liberty", ["CELLS="], "CELLS names no cell"),
        ("liberty", ["CORNERS="], "CORNERS names no corner"),
        ("own-checks", ["CELLS=NOPE"], "CELLS names NOPE, which signoff/asap7_ci.toml does not configure"),
        ("grids", ["CORNERS=ff"], "CORNERS names ff, at which signoff/asap7_ci.toml builds no cell"),
    ],
)
def test_make_stops_on_cells_or_corners_that_build_nothing(goal, arguments, message):
    print(f"make -n {goal}", *arguments)
    result = make(goal, *arguments)
    print(result.stderr.strip())
    assert result.returncode == 2
    assert f"*** {message}.  Stop." in result.stderr
    assert result.stdout == ""


def test_make_narrows_by_cells_or_corners_alone():
    print("make -n liberty narrowed to tt")
    result = make("liberty", "CORNERS=tt")
    assert result.returncode == 0, result.stderr
    assert re.search(r"for build in (.*?); do", result.stdout)[1].split() == ["tt:INVx8_ASAP7_75t_R",
                                                                             "tt:INVx8_ASAP7_75t_SL"]

    print("make -n liberty narrowed to the SL cell")
    result = make("liberty", "CELLS=INVx8_ASAP7_75t_SL")
    assert result.returncode == 0, result.stderr
    assert re.search(r"for build in (.*?); do", result.stdout)[1].split() == ["tt:INVx8_ASAP7_75t_SL",
                                                                             "ss:INVx8_ASAP7_75t_SL"]
