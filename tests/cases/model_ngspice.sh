#!/bin/sh
# Stands in for ngspice under the model bench. The network's printout is the file named in
# FBNET_PRINTOUT, so that a test can garble it. The OTA has a flat 6 nV/rtHz and A0 of 1000.
case "$2" in
model_fbnet.sp)
    cat "$FBNET_PRINTOUT"
    ;;
model_ota.sp)
    echo "a0 = 1000"
    echo " frequency gain en_ota" > ota_block.dat
    for frequency in 1e3 1e4 1e5 1e6 1e7; do
        echo " $frequency 100 6e-9" >> ota_block.dat
    done
    ;;
model_gm.sp)
    for group in pair fold trim control load; do
        echo "gm_$group = 1e-3"
        echo "id_$group = 1e-4"
    done
    ;;
noise.sp)
    echo "vn_10k_nv = 9.6"
    echo "vn_100k_nv = 9.6"
    echo "vn_1k_1m_uv = 9.6"
    echo " frequency vn" > noise_density.dat
    for frequency in 1e3 1e4 1e5 1e6 1e7; do
        echo " $frequency 9.6e-9" >> noise_density.dat
    done
    ;;
*)
    echo "Error: no stand-in for $2"
    exit 1
    ;;
esac
