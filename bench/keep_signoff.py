"""Keeps the figures of a whole sign-off run under runs/signoff: python3 bench/keep_signoff.py CLONE CI_LOG COMMIT."""

import re
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def main(clone, log, commit):
    clone, log = Path(clone), Path(log)
    target = ROOT / "runs" / "signoff"
    target.mkdir(parents=True, exist_ok=True)
    for config, prefix in (("tgc", ""), ("tia", "tia_")):
        spec = clone / "build" / "signoff" / config / "spec"
        for name in ("values.csv", "table.md"):
            if not (spec / name).is_file():
                raise SystemExit(f"keep_signoff: {spec / name} is missing")
            shutil.copy(spec / name, target / f"{prefix}{name}")
    text = log.read_text()
    verdicts = re.findall(r"^SIGNOFF \w+.*$", text, re.M)
    wall = re.search(r"^real\s+(\S+)$", text, re.M)
    if len(verdicts) < 2:
        raise SystemExit(f"keep_signoff: {log} holds {len(verdicts)} verdict lines, expected one a configuration")
    lines = ["# Sign-off run", "",
             f"`.ci/run` on a clean clone of commit {commit}, empty HOME, 8 cores"
             + (f", {wall.group(1)} wall time" if wall else "") + ".", "",
             "Verdicts, one a configuration (signoff/tgc.toml, then signoff/tia.toml):", ""]
    lines += [f"- {line}" for line in verdicts]
    lines += ["", "values.csv and table.md are signoff's own outputs for signoff/tgc.toml, tia_values.csv and tia_table.md "
              "for signoff/tia.toml, copied by bench/keep_signoff.py.", ""]
    (target / "README.md").write_text("\n".join(lines))


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
