.subckt comparator AVDD AVSS VLOGIC VPIX VRAMP AZ AZ2 VBN OUT
* INPUT COUPLING
* Each MIM's bottom plate (c1) sits on its driven side.
XCpix gate_pix VPIX sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 512 fF, k about 0.96 against some 23 fF at the gate
XCramp gate_ramp VRAMP sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ same as the pixel side, so k matches

* CONTROL COMPLEMENTS
XMazp azb AZ AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, drives two switch gates
XMazn azb AZ AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMaz2p az2b AZ2 AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, drives two switch gates
XMaz2n az2b AZ2 AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* STAGE 1
XR1pix AVDD out1_pix AVSS sky130_fd_pr__res_high_po_0p35 l=100 $ 100 k, 0.5 V drop at 5 uA sets the auto-zero level
XR1ramp AVDD out1_ramp AVSS sky130_fd_pr__res_high_po_0p35 l=100 $ matches the pixel side
XM1pix out1_pix gate_pix tail1 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ near weak inversion for gm, small drain and gate
XM1ramp out1_ramp gate_ramp tail1 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches the pixel side
XM1tail tail1 VBN AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=52 l=4 ad=15.1 as=15.1 pd=104.6 ps=104.6 $ 10 uA, 13 squares of the bias unit

* STAGE 1 AUTO-ZERO
XS1pix out1_pix azb gate_pix AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 100 k, its pole at the big gate node dominates the loop
XS1ramp out1_ramp azb gate_ramp AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches the pixel side
XD1pix gate_pix AZ gate_pix AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ dummy, half the switch's channel
XD1ramp gate_ramp AZ gate_ramp AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ dummy, half the switch's channel

* STAGE 2
XC2pix gate2_pix out1_pix sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, large against the stage-2 gate node
XC2ramp gate2_ramp out1_ramp sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ matches the pixel side
XR2pix AVDD out2_pix AVSS sky130_fd_pr__res_high_po_0p35 l=120 $ 120 k, 0.6 V drop at 5 uA keeps stage 3's pair saturated
XR2ramp AVDD out2_ramp AVSS sky130_fd_pr__res_high_po_0p35 l=120 $ matches the pixel side
XM2pix out2_pix gate2_pix tail2 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ small, its Miller load sits on stage 1
XM2ramp out2_ramp gate2_ramp tail2 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches the pixel side
XM2tail tail2 VBN AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=52 l=4 ad=15.1 as=15.1 pd=104.6 ps=104.6 $ 10 uA

* STAGE 2 AUTO-ZERO
XS2pix out2_pix az2b gate2_pix AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 100 k, its pole at the gate node dominates the loop
XS2ramp out2_ramp az2b gate2_ramp AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches the pixel side
XD2pix gate2_pix AZ2 gate2_pix AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ dummy, half the switch's channel
XD2ramp gate2_ramp AZ2 gate2_ramp AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ dummy, half the switch's channel

* STAGE 3
XM3pix drain3_pix out2_pix tail3 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ diode loads, so no Miller load on stage 2
XM3ramp drain3_ramp out2_ramp tail3 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches the pixel side
XM3tail tail3 VBN AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=26 l=4 ad=7.5 as=7.5 pd=52.6 ps=52.6 $ 5 uA
XM3diode_pix drain3_pix drain3_pix AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 uA diode
XM3diode_ramp drain3_ramp drain3_ramp AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 uA diode
XM3copy_ramp mirror drain3_ramp AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the diode
XM3mirror mirror mirror AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ turns the ramp side's current down
XM3up out3 drain3_pix AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the diode, 5 uA at balance
XM3down out3 mirror AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the mirror

* OUTPUT
* out3 rises at the crossing, so it swings only up to the logic threshold.
XM4p outb out3 VLOGIC VLOGIC sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ thick oxide, takes AVDD at its gate
XM4n outb out3 AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small load on out3
XM5p OUT outb VLOGIC VLOGIC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the synchroniser
XM5n OUT outb AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the synchroniser
.ends
