from .common import main
from .rejection import rejection


def figures(folder):
    found = rejection(folder, "common")
    return {
        "cmrr_db": found["rejection_db"],
        "common_gain_db": found["leak_db"],
        "worst_frequency_mhz": found["worst_frequency_mhz"],
    }


if __name__ == "__main__":
    main(figures)
