"""Test set-up"""

import sys
from pathlib import Path

# Import the package from this work tree, because it is not installed
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
