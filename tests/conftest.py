import sys
from pathlib import Path

# tests/cases holds the project's own generated inputs; make it importable as `cases`.
sys.path.insert(0, str(Path(__file__).parent))
