"""Write the L-pad S-parameter sweep and the damaged copies used by tests/test_sparams.py."""

# Series 100 ohm from port 1 to port 2, shunt 50 ohm at port 2, 50 ohm ports.
# Port 1: Zin = 100 + 25 = 125, S11 = (125 - 50) / 175 = 3/7.
# Port 2: Zin = 50 || 150 = 37.5, S22 = (37.5 - 50) / 87.5 = -1/7.
# Port 1 driven by 1 V behind 50 ohm: V2 = 25/175, so S21 = 2 V2 = 2/7, and S12 = S21 (reciprocal).
SCATTERING = (3 / 7, 2 / 7, 2 / 7, -1 / 7)
FREQUENCIES = (2.40e9, 2.45e9, 2.50e9)
HEADER = (" frequency       s_1_1           s_1_1           s_2_1           s_2_1           "
          "s_1_2           s_1_2           s_2_2           s_2_2")


def text(values, header=HEADER):
    rows = [" ".join([f" {frequency:.8e}", *(f"{value:.8e} {0:.8e}" for value in values)])
            for frequency in FREQUENCIES]
    return "\n".join([header, *rows]) + "\n"


def main():
    whole = text(SCATTERING)
    with open("sp_0_band.dat", "w") as out:
        out.write(whole)

    # Cut the last row in the middle of a number
    with open("truncated.dat", "w") as out:
        out.write(whole[: len(whole) - 40])

    # Put a letter O in place of a zero
    with open("garbled.dat", "w") as out:
        out.write(whole.replace("1.42857143e-01", "1.42857143e-O1", 1))

    # The same numbers under the columns of another order
    with open("reordered.dat", "w") as out:
        out.write(text(SCATTERING, HEADER.replace("s_2_1", "s_x").replace("s_1_2", "s_2_1").replace("s_x", "s_1_2")))
    print("wrote the L-pad cases")


if __name__ == "__main__":
    main()
