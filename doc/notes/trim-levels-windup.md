# Trim levels: wind-up of the loop node on a rising step

While u_hi slews up after a toggle, its level device M1 carries three times Ib and pulls the loop
node x down until M1 enters triode, 0.35 V below its rest. Two things follow. The boost (Mc, M2p)
stays on until x has climbed back, so V1 overshoots by 4 to 6 mV; and M1 in triode couples x into
the shared gate line vg, about 1 mV, which the servo then integrates: a common-mode tail of 40 to
85 uV on all three levels that decays with the servo's 0.3 ms. settle_up read 120 us at tt and
290 us at ff_hot.

A clamp Mk (gate one replica VGS above u, source on x) now feeds x once x comes within a few tens
of mV of u, so M1 stays near saturation, and Mk draws that current through the boost mirror's
diode D, so that M1's excess current itself drives the boost and lets go as soon as u arrives. The
common-mode tail falls to about 20 uV at tt, and the rising settling to (Vh + Vl)/1000 takes about
60 us at tt, against 35 us falling. A 2 mV overshoot remains: the boost through Mc still waits for
x to climb back. A clamp nearer the rest point does not fit, because at ff_hot with vcm = 0.55 V
the rest point of x is only 0.18 V above u. The rising settling stays open.

The common-mode part of the tail moves V1 and V3 together and does not enter the measurement
(the drive V1 - V3 and the span between the two crossing levels stay put); the bench prints it
apart as settle_drive_us.
