"""Settle bench: lw_settle_tb around lw_settle and the chain model, in Icarus and in Verilator."""

import controller_tb

if __name__ == "__main__":
    controller_tb.bench("lw_settle")
