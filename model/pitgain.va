// Behavioural view of pitgain, with the ports of circuit/pitgain.spice.
`include "constants.vams"
`include "disciplines.vams"

module pitgain(inp, inn, outp, outn, ibias, g0, g1, vdd, vss);
    inout inp, inn, outp, outn, ibias, g0, g1, vdd, vss;
    electrical inp, inn, outp, outn, ibias, g0, g1, vdd, vss;
    electrical sump, sumn, stage1, stage2, noise_in;

    // OTA
    parameter real a0 = 6.0e4 from (1:inf);            // open-loop DC gain
    parameter real fp1 = 50 from (0:inf);              // dominant pole, Hz
    parameter real fp2 = 1e6 from (0:inf);             // second pole, Hz
    parameter real vswing = 1.0 from (0:inf);          // peak output DM where the second stage clips, V

    // CAPACITOR NETWORK, PER SIDE
    parameter real ca = 19.84e-12 from (0:inf);        // input array, always on the input
    parameter real cb0 = 59.45e-15 from [0:inf);       // input when g0 is high, else feedback
    parameter real cb1 = 118.9e-15 from [0:inf);       // input when g1 is high, else feedback
    parameter real cf = 20.02e-15 from (0:inf);        // feedback, always
    parameter real csum = 0.1e-12 from [0:inf);        // summing node to ground

    // DC SERVO AND SUMMING-NODE CM
    parameter real fhp = 0.5 from (0:inf);             // high-pass corner, the same at every code
    parameter real tcm = 20e-3 from (0:inf);           // time constant of the summing-node CM servo

    // NOISE AT THE OTA INPUT, DIFFERENTIAL, AND AT THE SUMMING NODES
    parameter real vnw = 60e-9 from [0:inf);           // white floor, V/rtHz
    parameter real fnc = 100 from [0:inf);             // 1/f corner, Hz
    parameter real inw = 0 from [0:inf);               // white current noise into each summing node, A/rtHz

    // SUPPLY AND REFERENCE INPUT
    parameter real idd = 3.5e-6 from [0:inf);          // supply current, the reference current not included
    parameter real rbias = 5e6 from (0:inf);           // ibias input, about 0.5 V at 100 nA

    real vsup, vcm, b0, b1, cin, cfb, gservo, gcm;
    real vid, vod;

    analog begin
        vsup = V(vdd, vss);
        vcm = vsup / 2;

        // Gain code: a high pin moves its capacitor from the feedback side to the input side.
        b0 = 0.5 * (1 + tanh((V(g0, vss) - vcm) / 0.02));
        b1 = 0.5 * (1 + tanh((V(g1, vss) - vcm) / 0.02));
        cin = ca + b0 * cb0 + b1 * cb1;
        cfb = cf + (1 - b0) * cb0 + (1 - b1) * cb1;

        // INPUT AND FEEDBACK CAPACITORS
        I(inp, sump) <+ ddt(cin * V(inp, sump));
        I(inn, sumn) <+ ddt(cin * V(inn, sumn));
        I(sump, outn) <+ ddt(cfb * V(sump, outn));
        I(sumn, outp) <+ ddt(cfb * V(sumn, outp));
        I(sump, vss) <+ ddt(csum * V(sump, vss));
        I(sumn, vss) <+ ddt(csum * V(sumn, vss));

        // DC SERVO
        // The output DM is fed back as a current into the summing nodes, which Cfb integrates:
        // d(vod)/dt = -gservo * vod / cfb, so the corner is gservo / (2 pi cfb) at every code.
        vod = V(outp, outn);
        gservo = `M_TWO_PI * fhp * cfb;
        I(sump, vss) <+ gservo * vod / 2;
        I(sumn, vss) <+ -gservo * vod / 2;

        // Summing-node CM held at VDD/2, with no DM path
        gcm = (cin + cfb + csum) / tcm;
        I(sump, vss) <+ gcm * ((V(sump, vss) + V(sumn, vss)) / 2 - vcm);
        I(sumn, vss) <+ gcm * ((V(sump, vss) + V(sumn, vss)) / 2 - vcm);

        // INPUT NOISE
        // A 1 Ohm node turns the noise current into V(noise_in) in V/rtHz. The servo's own
        // noise enters the summing nodes as a current, which Cin refers to the input as 1/f.
        I(noise_in, vss) <+ V(noise_in, vss);
        I(noise_in, vss) <+ white_noise(vnw * vnw, "white");
        I(noise_in, vss) <+ flicker_noise(vnw * vnw * fnc, 1.0, "flicker");
        I(sump, vss) <+ white_noise(inw * inw, "servo");
        I(sumn, vss) <+ white_noise(inw * inw, "servo");

        // TWO-POLE OTA
        // Unit-conductance nodes: V(stage1) = a0 vid / (1 + s/p1), V(stage2) = clip(V(stage1)) / (1 + s/p2).
        vid = V(sump, sumn) + V(noise_in, vss);
        I(stage1, vss) <+ V(stage1, vss) - a0 * vid + ddt(V(stage1, vss)) / (`M_TWO_PI * fp1);
        I(stage2, vss) <+ V(stage2, vss) - vswing * tanh(V(stage1, vss) / vswing)
                          + ddt(V(stage2, vss)) / (`M_TWO_PI * fp2);

        // OUTPUT
        V(outp, vss) <+ vcm + V(stage2, vss) / 2;
        V(outn, vss) <+ vcm - V(stage2, vss) / 2;

        // SUPPLY AND REFERENCE
        I(vdd, vss) <+ idd;
        I(ibias, vss) <+ V(ibias, vss) / rbias;
    end
endmodule
