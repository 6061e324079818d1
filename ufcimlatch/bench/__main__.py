"""python -m ufcimlatch.bench {export,cace,runner} (see ufcimlatch.bench.cli)."""
import sys

from .cli import main

sys.exit(main())
