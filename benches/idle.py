import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from achora.decks import expand, require_logic_image, simulate  # noqa: E402

require_logic_image("idle")
simulate("idle", "idle", expand(ROOT / "benches/idle.sp"), Path(os.environ["SIGNOFF_DIR"]))
