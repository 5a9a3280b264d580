"""Expected errors"""


class EstuaryError(Exception):
    """An input the tools refuse, with a message that names the file and key."""
