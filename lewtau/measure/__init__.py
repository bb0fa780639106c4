# ==============================================================================
# __init__.py    measurements shared by the sizing and the studies
# ==============================================================================

import string
from pathlib import Path

from lewtau import LewtauError


def fill(deck, fields):
    """A bench deck with its dollar fields filled."""
    try:
        return string.Template(Path(deck).read_text()).substitute(fields)
    except (KeyError, ValueError) as error:
        raise LewtauError(f"{deck} has a field that cannot be filled: {error}") from error
