# Runs layout scripts one after another in this interpreter, as klayout -r would run each with its -rd values,
# and prints each case's exit status, messages and which of its outputs exist, as JSON.
import contextlib
import io
import json
import os
import runpy

with open(cases) as handle:  # noqa: F821 (set by -rd)
    runs = json.load(handle)
results = []
for run in runs:
    errors = io.StringIO()
    status = 0
    with contextlib.redirect_stderr(errors), contextlib.redirect_stdout(io.StringIO()):
        try:
            runpy.run_path(run["script"], init_globals=run["settings"], run_name="__main__")
        except SystemExit as stop:
            status = stop.code if isinstance(stop.code, int) else 1
        except Exception as error:  # noqa: BLE001 (reported to the test)
            status = f"raised {error!r}"
    results.append({"id": run["id"], "status": status, "stderr": errors.getvalue(),
                    "written": [path for path in run["outputs"] if os.path.exists(path)]})
print(json.dumps(results))
