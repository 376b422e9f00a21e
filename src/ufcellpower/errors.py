class UfcError(Exception):
    pass


class InputError(UfcError):
    def __init__(self, path, line, message):
        self.path = str(path)
        self.line = line
        self.message = message
        where = f"{self.path}:{line}" if line else self.path
        super().__init__(f"{where}: {message}")


class SimulationError(UfcError):
    pass


class MeasurementError(UfcError):
    pass


class ToolError(UfcError):
    pass


class BusyError(UfcError):
    pass


class Interrupted(BaseException):
    def __init__(self, signal_number):
        self.signal_number = signal_number
        super().__init__(f"signal {signal_number}")
