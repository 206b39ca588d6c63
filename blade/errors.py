class BladeError(Exception):
    """A stop with a message for the user: bad input, a missing tool or file, or a failed run."""
