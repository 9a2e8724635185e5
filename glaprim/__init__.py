from glaprim.cell import Cell, Port, Rect, ParameterError

__all__ = ["Cell", "Port", "Rect", "ParameterError"]
