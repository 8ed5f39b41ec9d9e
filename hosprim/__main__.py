# python -m hosprim

from .cli import main

main()
