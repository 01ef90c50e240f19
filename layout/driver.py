# Cascode stage layout, drawn as the driver

from buffer import build

if __name__ == "__main__":
    build("driver")
