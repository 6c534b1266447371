# Following bench logs while a command runs

import sys

from benches import follow

WRITER = """
import sys, time
from pathlib import Path
log = Path(sys.argv[1]) / "typ_3p30V_27C_temp_125" / "command.log"
log.parent.mkdir(parents=True)
with log.open("w") as out:
    out.write("transient started\\n"); out.flush(); time.sleep(0.5)
    out.write("transient ended\\n"); out.write("half a li")
print("edges typ_3p30V_27C: hlo_1g=32")
sys.exit(3)
"""


def test_follow_prints_each_point_as_it_grows(tmp_path, capsys):
    code, output = follow.follow(tmp_path, [sys.executable, "-c", WRITER, str(tmp_path)], poll_s=0.1)
    assert code == 3 and output == "edges typ_3p30V_27C: hlo_1g=32\n"
    printed = capsys.readouterr().out.splitlines()
    assert printed == ["  typ_3p30V_27C_temp_125: transient started", "  typ_3p30V_27C_temp_125: transient ended"]


def test_new_lines_keep_a_partial_line(tmp_path):
    log = tmp_path / "typ" / "command.log"
    log.parent.mkdir()
    log.write_text("one\ntw")
    read = {}
    assert follow.new_lines([log], read) == ["  typ: one"]
    log.write_text("one\ntwo\n")
    assert follow.new_lines([log], read) == ["  typ: two"]
    assert follow.new_lines([log], read) == []


def test_missing_command_fails(tmp_path):
    assert follow.main([str(tmp_path), "--", str(tmp_path / "nocommand")]) == 2
    assert follow.main([str(tmp_path)]) == 2
