class SizingError(Exception):
    pass
