# Syltune measurements and trim

__version__ = "0.1.0"
