* rneg: the negres generators over the tail code 0..127, each seen alone at its own port (N1, then N2), and the supply current.
* Gneg = Re(Yin), added capacitance Cadd = Im(Yin)/w; the other port held at VDD (AC ground), as the other
* resonator's node sits at VDD in DC. VDD through 1 nH from the ideal source (a bond wire).
VSUP vsup 0 {vdd}
LBOND1 vsup vdd1 1n
LBOND2 vsup vdd2 1n

* sweep = 1: every code; 2: the binary carries and every fourth code; 0: the carries only, where
* mismatch can make a step fall. The 22 C pass of the tracking error always takes sweep 2's codes.
.param sweep = 2
VSWEEP sweep 0 {sweep}

* the run's temperature, read back in the control block
BTEMP here 0 V = temper

* code pins, set by the sweep below
VQT0 qt0 0 0
VQT1 qt1 0 0
VQT2 qt2 0 0
VQT3 qt3 0 0
VQT4 qt4 0 0
VQT5 qt5 0 0
VQT6 qt6 0 0

* generator 1 driven at N1
VN1 n1a 0 dc {vdd} ac 1
VN2Q n2a 0 dc {vdd}
XDUT1 n1a n2a vdd1 0 qt0 qt1 qt2 qt3 qt4 qt5 qt6 negres

* generator 2 driven at N2, in a second copy of the cell
VN1Q n1b 0 dc {vdd}
VN2 n2b 0 dc {vdd} ac 1
XDUT2 n1b n2b vdd2 0 qt0 qt1 qt2 qt3 qt4 qt5 qt6 negres

* KLU: on the extracted netlist, Sparse spends 5.7 of the 7 s of each operating point reordering its matrix.
.option klu

.control
set num_threads=1
let w0 = 2 * pi * 1.9e9
let middle = 64
let supply = @vsup[dc]

* Every code goes to rneg_codes.data in the run folder, where tatra.measure.rneg finds the step figures;
* the middle code also prints the figures of the rows at f0 and adds 3.5 and 5 GHz to rneg_rolloff.data.
* Away from 22 C the grid's codes run again at 22 C into rneg_codes22.data, for the tracking error.
* The supply current needs its own operating point, which costs as much as the ac that follows on the
* extracted cell (about 3 s each), so it is taken at the lowest, middle and highest code only.
echo code gneg1_ms gneg2_ms > rneg_codes.data
echo frequency gneg1_ms gneg2_ms > rneg_rolloff.data

* The pins are altered rather than set through a parameter: alterparam needs a reset, which expands the
* extracted netlist anew in 5 s, against 1.3 s for the analyses of one code.
op
let here_c = v(here)
set here_text = "$&here_c"
set grid = ( 0 1 2 3 4 7 8 12 15 16 20 24 28 31 32 36 40 44 48 52 56 60 63 64 68 72 76 80 84 88 92 96 100 104 108 112 116 120 124 126 127 )
if v(sweep) > 1.5
  set codes = ( $grid )
else
  if v(sweep) > 0.5
    set codes = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 64 65 66 67 68 69 70 71 72 73 74 75 76 77 78 79 80 81 82 83 84 85 86 87 88 89 90 91 92 93 94 95 96 97 98 99 100 101 102 103 104 105 106 107 108 109 110 111 112 113 114 115 116 117 118 119 120 121 122 123 124 125 126 127 )
  else
    set codes = ( 0 1 2 3 4 7 8 15 16 31 32 63 64 126 127 )
  end
end
set passes = ( 1 )
if abs(here_c - 22) > 0.5
  set passes = ( 1 2 )
  echo code gneg1_ms gneg2_ms > rneg_codes22.data
end
destroy all
foreach pass $passes
  set file = rneg_codes.data
  set these = ( $codes )
  if $pass = 2
    option temp = 22
    set file = rneg_codes22.data
    set these = ( $grid )
  end
  foreach c $these
    let code = $c
    alter vqt0 dc = supply * (code - 2 * floor(code / 2))
    alter vqt1 dc = supply * (floor(code / 2) - 2 * floor(code / 4))
    alter vqt2 dc = supply * (floor(code / 4) - 2 * floor(code / 8))
    alter vqt3 dc = supply * (floor(code / 8) - 2 * floor(code / 16))
    alter vqt4 dc = supply * (floor(code / 16) - 2 * floor(code / 32))
    alter vqt5 dc = supply * (floor(code / 32) - 2 * floor(code / 64))
    alter vqt6 dc = supply * (floor(code / 64) - 2 * floor(code / 128))

    if $pass = 1
      if code = 0
        op
        let idd = i(lbond1) * 1e3
        echo "idd_low_ma = $&idd"
      end
      if code = middle
        op
        let idd = i(lbond1) * 1e3
        echo "idd_ma = $&idd"
      end
      if code = 127
        op
        let idd = i(lbond1) * 1e3
        echo "idd_high_ma = $&idd"
      end
    end

    ac lin 1 1.9e9 1.9e9
    let y1 = -i(vn1)
    let y2 = -i(vn2)
    let gneg1 = real(y1) * 1e3
    let gneg2 = real(y2) * 1e3
    echo $&code $&gneg1 $&gneg2 >> $file

    if code = middle
      if $pass = 1
        let cadd1 = imag(y1) / w0 * 1e12
        let cadd2 = imag(y2) / w0 * 1e12
        let match = 100 * abs(gneg1 - gneg2) / abs(0.5 * (gneg1 + gneg2))
        echo "gneg1_ms = $&gneg1"
        echo "gneg2_ms = $&gneg2"
        echo "cadd1_pf = $&cadd1"
        echo "cadd2_pf = $&cadd2"
        echo "gneg_match_pct = $&match"

        ac lin 1 3.5e9 3.5e9
        let gneg1 = real(-i(vn1)) * 1e3
        let gneg2 = real(-i(vn2)) * 1e3
        echo 3.5e9 $&gneg1 $&gneg2 >> rneg_rolloff.data

        ac lin 1 5e9 5e9
        let gneg1 = real(-i(vn1)) * 1e3
        let gneg2 = real(-i(vn2)) * 1e3
        echo 5e9 $&gneg1 $&gneg2 >> rneg_rolloff.data
      end
    end

    destroy all
  end
end
.endc
.end
