| ara-lock receiver: AMI parameters of the CTLE and half-rate clock recovery model (rx_ami).
(ara_lock_rx
    (Description "ara-lock 8 Gb/s NRZ receiver slice on ASAP7: the two-stage CTLE, from poles and zeros fitted to each corner's measured response, and the half-rate ring CDR, its linear detector, charge pump and loop filter as measured at each corner, tracking with phase selection off. GetWave returns the CTLE output and one clock time a ring period (2 UI): the rising ckrec crossing less UI/2; the other latch samples one ring half period after.")
    (Reserved_Parameters
        (AMI_Version (Usage Info) (Type String) (Value "7.0")
            (Description "IBIS 7.0 AMI API."))
        (Init_Returns_Impulse (Usage Info) (Type Boolean) (Value True)
            (Description "AMI_Init filters the impulse responses with the corner's CTLE."))
        (GetWave_Exists (Usage Info) (Type Boolean) (Value True)
            (Description "AMI_GetWave filters the waveform and recovers the clock."))
        (Max_Init_Aggressors (Usage Info) (Type Integer) (Value 8)
            (Description "Every aggressor row is filtered alike; eight are declared."))
        (Ignore_Bits (Usage Info) (Type Integer) (Value 1000)
            (Description "Bits for the loop to settle from its band's centre."))
    )
    (Model_Specific
        (corner (Usage In) (Type String) (List "tt" "ss" "ff") (Default "tt")
            (Description "Process, supply and temperature corner: tt 0.700 V 25 C, ss 0.665 V 105 C, ff 0.735 V 0 C."))
        (start_phase (Usage In) (Type Float) (Range 0.0 0.0 1.99) (Default 0.0)
            (Description "Time, in UI from the first sample, at which the ring's clock first crosses rising."))
        (start_tuned (Usage In) (Type Boolean) (List False True) (Default False)
            (Description "False: the ring starts at its band's centre (vctrl at vdd/2). True: vctrl starts where the ring runs at half the bit rate, as the lane starts from the band code and vctrl that the model found."))
        (hysteresis (Usage In) (Type Float) (Range 0.005 0.0 0.05) (Default 0.005)
            (Description "Volts at the CTLE output: a zero crossing reaches the detector once the output passes the opposite level (half the latch's 10 mV sensitivity)."))
        (vctrl (Usage Out) (Type Float) (Range 0.35 0.0 1.0)
            (Description "Loop filter voltage at the end of the call, V."))
        (f_ring (Usage Out) (Type Float) (Range 4.0e9 1.0e9 8.0e9)
            (Description "Ring frequency at the end of the call, Hz."))
    )
)
