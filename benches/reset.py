import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tempo import logicbench  # noqa: E402

if __name__ == "__main__":
    sys.exit(logicbench.main(logicbench.reset_bench))
