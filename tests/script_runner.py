# Measurement script runner for the tests

import os
import subprocess
import sys


def run_script(script, *arguments, signoff_dir=None, timeout=120):
    # Start from an environment without SIGNOFF_DIR, so each test sets the run folder itself
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if signoff_dir is not None:
        environment["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run([sys.executable, str(script), *map(str, arguments)],
                          capture_output=True, text=True, env=environment, timeout=timeout)
