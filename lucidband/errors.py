class LucidbandError(Exception):
    """A stop with a message for the user: missing kit, tool or a garbled input."""
