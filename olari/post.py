"""Entry point of the scripts that signoff runs after a deck: a bad or missing result is a non-zero exit."""

import sys


def run(main):
    try:
        main()
    except (ValueError, KeyError) as error:
        sys.exit(f"Error: {error}")
