class JetlvfError(Exception):
    """An input or run fault that stops a command with a message and writes nothing."""
