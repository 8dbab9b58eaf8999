import pathlib
import re
import shutil
import subprocess
import sys
import tomllib

import pytest

from mertia import cost
from mertia.tools import children_cpu_seconds, print_cpu_seconds

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "cost"
SCRIPT = ROOT / "benches" / "cpu_seconds.sh"

# A child that burns user time in a counted loop and system time on fresh 100 MB buffers,
# which the kernel zeroes, then prints its own user and system time.
BURN = """
import os, sys
total = 0
for index in range(int(sys.argv[1])):
    total += index * index
for buffer in range(int(sys.argv[2])):
    bytearray(100_000_000)
print(os.times().user, os.times().system)
"""


def report(capsys, *trees):
    status = cost.main([str(CASES / tree) for tree in trees])
    return status, capsys.readouterr().out


def table_row(output, *cells):
    pattern = r"^" + r"\s+".join(re.escape(cell) for cell in cells) + r"\s*$"
    return re.search(pattern, output, re.MULTILINE) is not None


def expensive_runs(output):
    block = output.split("most expensive runs\n", 1)[1].split("\n\n", 1)[0]
    return [pathlib.Path(line.split()[-1]).relative_to(CASES).as_posix() for line in block.splitlines()]


# whole run trees

def test_known_total_of_both_configurations(capsys):
    status, output = report(capsys, "run/mertia", "run/core")
    print(output)
    assert status == 0
    assert "total 10.19 CPU min over 9 runs, ceiling 200 CPU min" in output
    assert "error:" not in output


def test_bench_table_sums_samples_apart_from_the_corner_run(capsys):
    _, output = report(capsys, "run/mertia", "run/core")
    assert table_row(output, "mertia", "span", "ss_cold", "1", "5.00")
    assert table_row(output, "mertia", "span", "tt", "1", "2.00")
    assert table_row(output, "mertia", "comparator", "tt", "1", "0.50")
    assert table_row(output, "mertia", "comparator", "tt samples", "2", "0.50")
    assert table_row(output, "mertia", "logic", "tt", "1", "0.15")
    assert table_row(output, "core", "coreloop", "tt", "1", "0.04")


def test_faults_are_listed_by_name_with_their_runs(capsys):
    _, output = report(capsys, "run/mertia", "run/core")
    assert table_row(output, "mertia", "startup_kick_open", "2", "2.00")
    assert table_row(output, "core", "gate_contact", "0", "0.00")
    assert not table_row(output, "mertia", "startup", "ss_cold", "1", "1.25")


def test_most_expensive_runs_include_fault_runs(capsys):
    _, output = report(capsys, "run/mertia", "run/core")
    assert expensive_runs(output) == [
        "run/mertia/spec/span/ss_cold",
        "run/mertia/spec/span/tt",
        "run/mertia/faults/startup_kick_open/run/spec/startup/ss_cold",
    ]


def test_most_expensive_runs_with_rising_values(capsys):
    _, output = report(capsys, "rising")
    assert expensive_runs(output) == ["rising/spec/delta/tt", "rising/spec/gamma/tt", "rising/spec/beta/tt"]


def test_most_expensive_runs_with_falling_values(capsys):
    _, output = report(capsys, "falling")
    assert expensive_runs(output) == ["falling/spec/alpha/tt", "falling/spec/beta/tt", "falling/spec/gamma/tt"]


@pytest.mark.parametrize("tree, expected_status, line", [
    ("ceiling", 0, "total 200.00 CPU min over 2 runs"),
    ("over", 1, "error: the total of 201.00 CPU min is over the ceiling of 200 CPU min"),
])
def test_total_against_the_ceiling(capsys, tree, expected_status, line):
    status, output = report(capsys, tree)
    assert status == expected_status
    assert line in output


# unreadable runs

def test_missing_log_fails(capsys):
    status, output = report(capsys, "missing_log")
    assert status == 1
    assert re.search(r"^error: .*missing_log/spec/power/tt: no run.log or command.log$", output, re.MULTILINE)
    assert "total 0.94 CPU min over 1 runs" in output


def test_log_without_cpu_line_fails(capsys):
    status, output = report(capsys, "no_figure")
    assert status == 1
    assert re.search(r"^error: .*no_figure/spec/power/tt/run.log: no cpu_s line$", output, re.MULTILINE)


@pytest.mark.parametrize("bench, message", [
    ("empty", "garbled cpu_s ''"),
    ("dotted", "garbled cpu_s '1.2.3'"),
    ("negative", "cpu_s -3.50 is not a CPU time"),
    ("twice", "cpu_s printed with different values 4, 5"),
])
def test_garbled_cpu_line_fails(capsys, bench, message):
    status, output = report(capsys, "garbled")
    assert status == 1
    assert f"garbled/spec/{bench}/tt/run.log: {message}" in output


def test_same_value_printed_twice_is_read_once(capsys):
    _, output = report(capsys, "garbled")
    errors = [line for line in output.splitlines() if line.startswith("error:")]
    assert len(errors) == 4
    assert not any("repeated" in line for line in errors)
    assert "total 0.07 CPU min over 1 runs" in output


def test_empty_tree_fails(capsys):
    status, output = report(capsys, "empty")
    assert status == 1
    assert "error: no run folder found" in output


def test_missing_run_folder_fails(capsys):
    status, output = report(capsys, "run/mertia", "absent")
    assert status == 1
    assert re.search(r"^error: .*absent: no such folder$", output, re.MULTILINE)


# children's CPU time

def test_children_cpu_time_counts_a_waited_child():
    before = children_cpu_seconds()
    result = subprocess.run([sys.executable, "-c", BURN, "3000000", "2"], capture_output=True, text=True,
                            check=True)
    spent = children_cpu_seconds() - before
    own = sum(float(word) for word in result.stdout.split())
    print(f"child's own {own:.3f} s, children's time {spent:.3f} s")
    assert own > 0.1
    assert own / 2 < spent < 2 * own


def test_cpu_line_format(capsys):
    print_cpu_seconds()
    assert re.fullmatch(r"cpu_s = \d+\.\d\d\n", capsys.readouterr().out)


# cpu_seconds.sh

def test_cpu_script_reads_the_process_named_ngspice(tmp_path):
    # Run Python under the name ngspice, with a shell between it and the script.
    host = tmp_path / "ngspice"
    host.symlink_to(sys.executable)
    burn = BURN.replace("print(os.times().user, os.times().system)", "\n".join([
        "import subprocess",
        "own = os.times()",
        f"script = subprocess.run(['sh', '-c', 'sh {SCRIPT}'], capture_output=True, text=True, check=True)",
        "print(own.user, own.system, script.stdout.strip())",
    ]))
    result = subprocess.run([str(host), "-c", burn, "2000000", "4"], capture_output=True, text=True, check=True)
    user, system, reported = (float(word) for word in result.stdout.split())
    print(f"own {user:.2f} s user and {system:.2f} s system, script {reported:.2f} s")
    assert user > 0.1 and system > 0.1
    assert user + system - 0.02 <= reported <= 1.1 * (user + system) + 0.05


def test_cpu_script_in_a_deck_matches_the_children_time(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"

    # copy the script under a folder with capitals, which a clone's path may have
    script = tmp_path / "Clone" / "cpu_seconds.sh"
    script.parent.mkdir()
    shutil.copy(SCRIPT, script)
    deck = tmp_path / "cpu.sp"
    deck.write_text("\n".join([
        "cpu seconds of a short transient",
        "v1 a 0 sin(0 1 1meg)",
        "r1 a b 1k",
        "c1 b 0 1n",
        ".control",
        "tran 1n 100u",
        f"setcs cpu_script = {script}",
        "set cpu_seconds = `sh $cpu_script`",
        "echo cpu_s = $cpu_seconds",
        ".endc",
        ".end",
    ]) + "\n")
    before = children_cpu_seconds()
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    spent = children_cpu_seconds() - before
    assert result.returncode == 0, result.stdout + result.stderr
    values = re.findall(r"^cpu_s = (\S+)$", result.stdout, re.MULTILINE)
    assert len(values) == 1, result.stdout
    reported = float(values[0])
    print(f"ngspice printed {reported:.2f} s, children's time {spent:.3f} s")
    assert reported > 0.1
    assert 0.7 * spent - 0.02 <= reported <= spent + 0.02


def test_cpu_script_fails_without_ngspice_above_it():
    result = subprocess.run(["sh", str(SCRIPT)], capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no ngspice" in result.stderr


# the benches

def deck_benches():
    decks = []
    for name in ("mertia", "core"):
        configuration = tomllib.loads((ROOT / "signoff" / f"{name}.toml").read_text())
        decks += [bench["deck"] for bench in configuration["bench"] if "deck" in bench]
    return decks


def command_benches():
    decks = []
    for name in ("mertia", "core"):
        configuration = tomllib.loads((ROOT / "signoff" / f"{name}.toml").read_text())
        decks += [bench["command"].split()[-1] for bench in configuration["bench"] if "command" in bench]
    return decks


def test_every_configuration_has_deck_and_command_benches():
    assert "benches/coreloop.sp" in deck_benches()
    assert len(deck_benches()) == 16
    assert sorted(command_benches()) == ["benches/channel.py", "benches/flow.py", "benches/logic.py",
                                         "benches/model.py"]


@pytest.mark.parametrize("deck", deck_benches())
def test_deck_prints_its_cpu_time_after_its_last_analysis(deck):
    lines = [line.strip() for line in (ROOT / deck).read_text().splitlines()]
    control = [line for line in lines[lines.index(".control"):lines.index(".endc")]
               if line and not line.startswith("*")]
    assert control[-3:] == ["setcs cpu_script = $ROOT/benches/cpu_seconds.sh", "set cpu_seconds = `sh $cpu_script`",
                            "echo cpu_s = $cpu_seconds"]


@pytest.mark.parametrize("bench", command_benches())
def test_command_bench_prints_its_children_time(bench):
    text = (ROOT / bench).read_text()
    assert text.rstrip().endswith("    finally:\n        print_cpu_seconds()")
