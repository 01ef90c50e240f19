"""Write the L-pad AC runs and the damaged copies used by tests/test_sparams.py."""

# Series 100 ohm from port 1 to port 2, shunt 50 ohm at port 2, 1 V behind 50 ohm.
# Port 1 driven: Zin = 100 + 25 = 125, V1 = 125/175, V2 = 25/175.
# Port 2 driven: Zin = 50 || 150 = 37.5, V2 = 37.5/87.5, V1 = V2 * 50/150.
DRIVEN_ONE = (125 / 175, 25 / 175)
DRIVEN_TWO = (37.5 / 87.5 / 3, 37.5 / 87.5)
FREQUENCIES = (2.40e9, 2.45e9, 2.50e9)
HEADER = " frequency       v(rf_in)        v(rf_in)        v(rf_out)       v(rf_out)"


def text(pair):
    rows = [f" {frequency:.8e} {pair[0]:.8e} {0:.8e} {pair[1]:.8e} {0:.8e}" for frequency in FREQUENCIES]
    return "\n".join([HEADER, *rows]) + "\n"


def main():
    with open("sp_0_1_band.dat", "w") as out:
        out.write(text(DRIVEN_ONE))
    with open("sp_0_2_band.dat", "w") as out:
        out.write(text(DRIVEN_TWO))

    # Cut the last row in the middle of a number
    whole = text(DRIVEN_ONE)
    with open("truncated.dat", "w") as out:
        out.write(whole[: len(whole) - 40])

    # Put a letter O in place of a zero
    with open("garbled.dat", "w") as out:
        out.write(whole.replace("1.42857143e-01", "1.42857143e-O1", 1))
    print("wrote the L-pad cases")


if __name__ == "__main__":
    main()
