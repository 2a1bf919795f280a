# Flow script and the command log

## Cause

The first `flow/run.sh` emptied its work folder with `rm -rf "$work"/*.log` before it started the flow. Under signoff the work folder is `$SIGNOFF_DIR`, where signoff itself writes `command.log` while the command runs. The script deleted that file, and `signoff sim signoff/ditvlna.toml flow --corner tt --out build/runs/flow -j 2` stopped with a Python traceback (FileNotFoundError on `spec/flow/tt/command.log`) after the flow had finished.

## Fix

The script removes only what it writes itself: the flow's `objects`, `results`, `reports` and `logs` folders, the `gate` folder, and `flow.log`, `timing_slow.log`, `timing_fast.log` and `checks.log`. The same command then printed all five figures.
