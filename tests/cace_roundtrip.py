# =============================================================================
# cace_roundtrip.py  CACE reads a datasheet, writes it and reads it back
# =============================================================================

import logging
import sys

from cace.parameter.parameter_manager import ParameterManager


class Count(logging.Handler):
    def __init__(self):
        super().__init__(logging.ERROR)
        self.messages = []

    def emit(self, record):
        self.messages.append(record.getMessage())


def specs(datasheet):
    result = {}
    for name, parameter in datasheet["parameters"].items():
        for metric, spec in parameter["spec"].items():
            for bound in ("minimum", "maximum"):
                if bound in spec:
                    result[(name, metric, bound)] = spec[bound]["value"]
    return result


def main(source, target):
    errors = Count()
    logging.getLogger().addHandler(errors)
    for name in list(logging.root.manager.loggerDict):
        logging.getLogger(name).addHandler(errors)

    first = ParameterManager()
    if first.load_datasheet(source, init_run_dir=False) != 0:
        print("cace: the datasheet was not read")
        return 1
    first.save_datasheet(target)
    second = ParameterManager()
    if second.load_datasheet(target, init_run_dir=False) != 0:
        print("cace: the written datasheet was not read back")
        return 1
    if errors.messages:
        print("cace: errors: " + "; ".join(errors.messages))
        return 1
    before = specs(first.get_datasheet())
    after = specs(second.get_datasheet())
    if before != after:
        print("cace: the limits changed on the way")
        return 1
    print(f"parameters = {len(first.get_datasheet()['parameters'])}")
    print(f"limits = {len(before)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1], sys.argv[2]))
