import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))

from hadpix.measure.wiring import main  # noqa: E402

sys.exit(main())
