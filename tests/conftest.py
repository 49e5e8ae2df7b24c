import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "tb"))


def run_post(script, folder, env_extra=None):
    """Run a bench's post script on a folder; its exit code, figures and error output."""
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    env.update(env_extra or {})
    result = subprocess.run([sys.executable, os.path.join(ROOT, "tb", script)], env=env,
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name.strip()] = float(value)
    return result.returncode, figures, result.stderr
