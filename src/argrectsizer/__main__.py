"""Entry point for python -m argrectsizer"""

from .cli import main

raise SystemExit(main())
