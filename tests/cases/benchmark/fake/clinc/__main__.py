import json
import shutil
import subprocess
import sys
from pathlib import Path

# stands in for clinc run: the planted build of its tree, with fresh files and its own commit
commit = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], capture_output=True, text=True,
                        check=True).stdout.strip()
shutil.copytree("planted", "build", copy_function=shutil.copy, dirs_exist_ok=True)
path = Path("build", "report", "run.json")
run = json.loads(path.read_text())
path.write_text(json.dumps(run | {"commit": commit, "command": "python -m clinc " + " ".join(sys.argv[1:])}))
print("fake run", *sys.argv[1:])
