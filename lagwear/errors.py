"""Known errors"""


class LagwearError(Exception):
    """An error in an input or a run that the command reports in one line."""
