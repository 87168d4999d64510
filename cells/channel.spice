* ------------------------------------------------------------------------------
* channel.spice     coupled three-line interposer channel
* ------------------------------------------------------------------------------
* Generated from rotdq/channel.py by
*   .venv/bin/python -m rotdq.channel --write cells/channel.spice
* Edit the parameters there and regenerate, because hand edits are lost.

.subckt channel near_a near_v near_b far_a far_v far_b ref

* ---------------------------------------------------------------- near end
Ca0        near_a   ref      1.849677e-14
Ra0d1      near_a   a0d1     5.366197e+05
Ca0d1      a0d1     ref      1.482940e-16
Ra0d2      near_a   a0d2     9.785913e+04
Ca0d2      a0d2     ref      1.355307e-16
Cv0        near_v   ref      1.572225e-14
Rv0d1      near_v   v0d1     6.313173e+05
Cv0d1      v0d1     ref      1.260499e-16
Rv0d2      near_v   v0d2     1.151284e+05
Cv0d2      v0d2     ref      1.152011e-16
Cb0        near_b   ref      1.849677e-14
Rb0d1      near_b   b0d1     5.366197e+05
Cb0d1      b0d1     ref      1.482940e-16
Rb0d2      near_b   b0d2     9.785913e+04
Cb0d2      b0d2     ref      1.355307e-16
Cav0       near_a   near_v   5.549031e-15
Rav0d1     near_a   av0d1    1.788732e+06
Cav0d1     av0d1    near_v   4.448819e-17
Rav0d2     near_a   av0d2    3.261971e+05
Cav0d2     av0d2    near_v   4.065920e-17
Cvb0       near_v   near_b   5.549031e-15
Rvb0d1     near_v   vb0d1    1.788732e+06
Cvb0d1     vb0d1    near_b   4.448819e-17
Rvb0d2     near_v   vb0d2    3.261971e+05
Cvb0d2     vb0d2    near_b   4.065920e-17

* ---------------------------------------------------------------- section 1
Ra1        near_a   a1r      3.176250e+00
La1        a1r      a1l      1.255272e-10
Ra1s1      a1l      a1s1     1.642917e+00
La1s1      a1l      a1s1     3.735405e-11
Ra1s2      a1s1     a1       8.184419e+00
La1s2      a1s1     a1       3.256477e-11
Rv1        near_v   v1r      3.176250e+00
Lv1        v1r      v1l      1.255272e-10
Rv1s1      v1l      v1s1     1.642917e+00
Lv1s1      v1l      v1s1     3.735405e-11
Rv1s2      v1s1     v1       8.184419e+00
Lv1s2      v1s1     v1       3.256477e-11
Rb1        near_b   b1r      3.176250e+00
Lb1        b1r      b1l      1.255272e-10
Rb1s1      b1l      b1s1     1.642917e+00
Lb1s1      b1l      b1s1     3.735405e-11
Rb1s2      b1s1     b1       8.184419e+00
Lb1s2      b1s1     b1       3.256477e-11
Kav1       La1      Lv1      0.253929
Kvb1       Lv1      Lb1      0.253929
Kab1       La1      Lb1      0.119496
Ca1        a1       ref      3.699354e-14
Ra1d1      a1       a1d1     2.683099e+05
Ca1d1      a1d1     ref      2.965879e-16
Ra1d2      a1       a1d2     4.892957e+04
Ca1d2      a1d2     ref      2.710613e-16
Cv1        v1       ref      3.144451e-14
Rv1d1      v1       v1d1     3.156587e+05
Cv1d1      v1d1     ref      2.520998e-16
Rv1d2      v1       v1d2     5.756420e+04
Cv1d2      v1d2     ref      2.304021e-16
Cb1        b1       ref      3.699354e-14
Rb1d1      b1       b1d1     2.683099e+05
Cb1d1      b1d1     ref      2.965879e-16
Rb1d2      b1       b1d2     4.892957e+04
Cb1d2      b1d2     ref      2.710613e-16
Cav1       a1       v1       1.109806e-14
Rav1d1     a1       av1d1    8.943662e+05
Cav1d1     av1d1    v1       8.897638e-17
Rav1d2     a1       av1d2    1.630986e+05
Cav1d2     av1d2    v1       8.131839e-17
Cvb1       v1       b1       1.109806e-14
Rvb1d1     v1       vb1d1    8.943662e+05
Cvb1d1     vb1d1    b1       8.897638e-17
Rvb1d2     v1       vb1d2    1.630986e+05
Cvb1d2     vb1d2    b1       8.131839e-17

* ---------------------------------------------------------------- section 2
Ra2        a1       a2r      3.176250e+00
La2        a2r      a2l      1.255272e-10
Ra2s1      a2l      a2s1     1.642917e+00
La2s1      a2l      a2s1     3.735405e-11
Ra2s2      a2s1     a2       8.184419e+00
La2s2      a2s1     a2       3.256477e-11
Rv2        v1       v2r      3.176250e+00
Lv2        v2r      v2l      1.255272e-10
Rv2s1      v2l      v2s1     1.642917e+00
Lv2s1      v2l      v2s1     3.735405e-11
Rv2s2      v2s1     v2       8.184419e+00
Lv2s2      v2s1     v2       3.256477e-11
Rb2        b1       b2r      3.176250e+00
Lb2        b2r      b2l      1.255272e-10
Rb2s1      b2l      b2s1     1.642917e+00
Lb2s1      b2l      b2s1     3.735405e-11
Rb2s2      b2s1     b2       8.184419e+00
Lb2s2      b2s1     b2       3.256477e-11
Kav2       La2      Lv2      0.253929
Kvb2       Lv2      Lb2      0.253929
Kab2       La2      Lb2      0.119496
Ca2        a2       ref      3.699354e-14
Ra2d1      a2       a2d1     2.683099e+05
Ca2d1      a2d1     ref      2.965879e-16
Ra2d2      a2       a2d2     4.892957e+04
Ca2d2      a2d2     ref      2.710613e-16
Cv2        v2       ref      3.144451e-14
Rv2d1      v2       v2d1     3.156587e+05
Cv2d1      v2d1     ref      2.520998e-16
Rv2d2      v2       v2d2     5.756420e+04
Cv2d2      v2d2     ref      2.304021e-16
Cb2        b2       ref      3.699354e-14
Rb2d1      b2       b2d1     2.683099e+05
Cb2d1      b2d1     ref      2.965879e-16
Rb2d2      b2       b2d2     4.892957e+04
Cb2d2      b2d2     ref      2.710613e-16
Cav2       a2       v2       1.109806e-14
Rav2d1     a2       av2d1    8.943662e+05
Cav2d1     av2d1    v2       8.897638e-17
Rav2d2     a2       av2d2    1.630986e+05
Cav2d2     av2d2    v2       8.131839e-17
Cvb2       v2       b2       1.109806e-14
Rvb2d1     v2       vb2d1    8.943662e+05
Cvb2d1     vb2d1    b2       8.897638e-17
Rvb2d2     v2       vb2d2    1.630986e+05
Cvb2d2     vb2d2    b2       8.131839e-17

* ---------------------------------------------------------------- section 3
Ra3        a2       a3r      3.176250e+00
La3        a3r      a3l      1.255272e-10
Ra3s1      a3l      a3s1     1.642917e+00
La3s1      a3l      a3s1     3.735405e-11
Ra3s2      a3s1     a3       8.184419e+00
La3s2      a3s1     a3       3.256477e-11
Rv3        v2       v3r      3.176250e+00
Lv3        v3r      v3l      1.255272e-10
Rv3s1      v3l      v3s1     1.642917e+00
Lv3s1      v3l      v3s1     3.735405e-11
Rv3s2      v3s1     v3       8.184419e+00
Lv3s2      v3s1     v3       3.256477e-11
Rb3        b2       b3r      3.176250e+00
Lb3        b3r      b3l      1.255272e-10
Rb3s1      b3l      b3s1     1.642917e+00
Lb3s1      b3l      b3s1     3.735405e-11
Rb3s2      b3s1     b3       8.184419e+00
Lb3s2      b3s1     b3       3.256477e-11
Kav3       La3      Lv3      0.253929
Kvb3       Lv3      Lb3      0.253929
Kab3       La3      Lb3      0.119496
Ca3        a3       ref      3.699354e-14
Ra3d1      a3       a3d1     2.683099e+05
Ca3d1      a3d1     ref      2.965879e-16
Ra3d2      a3       a3d2     4.892957e+04
Ca3d2      a3d2     ref      2.710613e-16
Cv3        v3       ref      3.144451e-14
Rv3d1      v3       v3d1     3.156587e+05
Cv3d1      v3d1     ref      2.520998e-16
Rv3d2      v3       v3d2     5.756420e+04
Cv3d2      v3d2     ref      2.304021e-16
Cb3        b3       ref      3.699354e-14
Rb3d1      b3       b3d1     2.683099e+05
Cb3d1      b3d1     ref      2.965879e-16
Rb3d2      b3       b3d2     4.892957e+04
Cb3d2      b3d2     ref      2.710613e-16
Cav3       a3       v3       1.109806e-14
Rav3d1     a3       av3d1    8.943662e+05
Cav3d1     av3d1    v3       8.897638e-17
Rav3d2     a3       av3d2    1.630986e+05
Cav3d2     av3d2    v3       8.131839e-17
Cvb3       v3       b3       1.109806e-14
Rvb3d1     v3       vb3d1    8.943662e+05
Cvb3d1     vb3d1    b3       8.897638e-17
Rvb3d2     v3       vb3d2    1.630986e+05
Cvb3d2     vb3d2    b3       8.131839e-17

* ---------------------------------------------------------------- section 4
Ra4        a3       a4r      3.176250e+00
La4        a4r      a4l      1.255272e-10
Ra4s1      a4l      a4s1     1.642917e+00
La4s1      a4l      a4s1     3.735405e-11
Ra4s2      a4s1     a4       8.184419e+00
La4s2      a4s1     a4       3.256477e-11
Rv4        v3       v4r      3.176250e+00
Lv4        v4r      v4l      1.255272e-10
Rv4s1      v4l      v4s1     1.642917e+00
Lv4s1      v4l      v4s1     3.735405e-11
Rv4s2      v4s1     v4       8.184419e+00
Lv4s2      v4s1     v4       3.256477e-11
Rb4        b3       b4r      3.176250e+00
Lb4        b4r      b4l      1.255272e-10
Rb4s1      b4l      b4s1     1.642917e+00
Lb4s1      b4l      b4s1     3.735405e-11
Rb4s2      b4s1     b4       8.184419e+00
Lb4s2      b4s1     b4       3.256477e-11
Kav4       La4      Lv4      0.253929
Kvb4       Lv4      Lb4      0.253929
Kab4       La4      Lb4      0.119496
Ca4        a4       ref      3.699354e-14
Ra4d1      a4       a4d1     2.683099e+05
Ca4d1      a4d1     ref      2.965879e-16
Ra4d2      a4       a4d2     4.892957e+04
Ca4d2      a4d2     ref      2.710613e-16
Cv4        v4       ref      3.144451e-14
Rv4d1      v4       v4d1     3.156587e+05
Cv4d1      v4d1     ref      2.520998e-16
Rv4d2      v4       v4d2     5.756420e+04
Cv4d2      v4d2     ref      2.304021e-16
Cb4        b4       ref      3.699354e-14
Rb4d1      b4       b4d1     2.683099e+05
Cb4d1      b4d1     ref      2.965879e-16
Rb4d2      b4       b4d2     4.892957e+04
Cb4d2      b4d2     ref      2.710613e-16
Cav4       a4       v4       1.109806e-14
Rav4d1     a4       av4d1    8.943662e+05
Cav4d1     av4d1    v4       8.897638e-17
Rav4d2     a4       av4d2    1.630986e+05
Cav4d2     av4d2    v4       8.131839e-17
Cvb4       v4       b4       1.109806e-14
Rvb4d1     v4       vb4d1    8.943662e+05
Cvb4d1     vb4d1    b4       8.897638e-17
Rvb4d2     v4       vb4d2    1.630986e+05
Cvb4d2     vb4d2    b4       8.131839e-17

* ---------------------------------------------------------------- section 5
Ra5        a4       a5r      3.176250e+00
La5        a5r      a5l      1.255272e-10
Ra5s1      a5l      a5s1     1.642917e+00
La5s1      a5l      a5s1     3.735405e-11
Ra5s2      a5s1     a5       8.184419e+00
La5s2      a5s1     a5       3.256477e-11
Rv5        v4       v5r      3.176250e+00
Lv5        v5r      v5l      1.255272e-10
Rv5s1      v5l      v5s1     1.642917e+00
Lv5s1      v5l      v5s1     3.735405e-11
Rv5s2      v5s1     v5       8.184419e+00
Lv5s2      v5s1     v5       3.256477e-11
Rb5        b4       b5r      3.176250e+00
Lb5        b5r      b5l      1.255272e-10
Rb5s1      b5l      b5s1     1.642917e+00
Lb5s1      b5l      b5s1     3.735405e-11
Rb5s2      b5s1     b5       8.184419e+00
Lb5s2      b5s1     b5       3.256477e-11
Kav5       La5      Lv5      0.253929
Kvb5       Lv5      Lb5      0.253929
Kab5       La5      Lb5      0.119496
Ca5        a5       ref      3.699354e-14
Ra5d1      a5       a5d1     2.683099e+05
Ca5d1      a5d1     ref      2.965879e-16
Ra5d2      a5       a5d2     4.892957e+04
Ca5d2      a5d2     ref      2.710613e-16
Cv5        v5       ref      3.144451e-14
Rv5d1      v5       v5d1     3.156587e+05
Cv5d1      v5d1     ref      2.520998e-16
Rv5d2      v5       v5d2     5.756420e+04
Cv5d2      v5d2     ref      2.304021e-16
Cb5        b5       ref      3.699354e-14
Rb5d1      b5       b5d1     2.683099e+05
Cb5d1      b5d1     ref      2.965879e-16
Rb5d2      b5       b5d2     4.892957e+04
Cb5d2      b5d2     ref      2.710613e-16
Cav5       a5       v5       1.109806e-14
Rav5d1     a5       av5d1    8.943662e+05
Cav5d1     av5d1    v5       8.897638e-17
Rav5d2     a5       av5d2    1.630986e+05
Cav5d2     av5d2    v5       8.131839e-17
Cvb5       v5       b5       1.109806e-14
Rvb5d1     v5       vb5d1    8.943662e+05
Cvb5d1     vb5d1    b5       8.897638e-17
Rvb5d2     v5       vb5d2    1.630986e+05
Cvb5d2     vb5d2    b5       8.131839e-17

* ---------------------------------------------------------------- section 6
Ra6        a5       a6r      3.176250e+00
La6        a6r      a6l      1.255272e-10
Ra6s1      a6l      a6s1     1.642917e+00
La6s1      a6l      a6s1     3.735405e-11
Ra6s2      a6s1     a6       8.184419e+00
La6s2      a6s1     a6       3.256477e-11
Rv6        v5       v6r      3.176250e+00
Lv6        v6r      v6l      1.255272e-10
Rv6s1      v6l      v6s1     1.642917e+00
Lv6s1      v6l      v6s1     3.735405e-11
Rv6s2      v6s1     v6       8.184419e+00
Lv6s2      v6s1     v6       3.256477e-11
Rb6        b5       b6r      3.176250e+00
Lb6        b6r      b6l      1.255272e-10
Rb6s1      b6l      b6s1     1.642917e+00
Lb6s1      b6l      b6s1     3.735405e-11
Rb6s2      b6s1     b6       8.184419e+00
Lb6s2      b6s1     b6       3.256477e-11
Kav6       La6      Lv6      0.253929
Kvb6       Lv6      Lb6      0.253929
Kab6       La6      Lb6      0.119496
Ca6        a6       ref      3.699354e-14
Ra6d1      a6       a6d1     2.683099e+05
Ca6d1      a6d1     ref      2.965879e-16
Ra6d2      a6       a6d2     4.892957e+04
Ca6d2      a6d2     ref      2.710613e-16
Cv6        v6       ref      3.144451e-14
Rv6d1      v6       v6d1     3.156587e+05
Cv6d1      v6d1     ref      2.520998e-16
Rv6d2      v6       v6d2     5.756420e+04
Cv6d2      v6d2     ref      2.304021e-16
Cb6        b6       ref      3.699354e-14
Rb6d1      b6       b6d1     2.683099e+05
Cb6d1      b6d1     ref      2.965879e-16
Rb6d2      b6       b6d2     4.892957e+04
Cb6d2      b6d2     ref      2.710613e-16
Cav6       a6       v6       1.109806e-14
Rav6d1     a6       av6d1    8.943662e+05
Cav6d1     av6d1    v6       8.897638e-17
Rav6d2     a6       av6d2    1.630986e+05
Cav6d2     av6d2    v6       8.131839e-17
Cvb6       v6       b6       1.109806e-14
Rvb6d1     v6       vb6d1    8.943662e+05
Cvb6d1     vb6d1    b6       8.897638e-17
Rvb6d2     v6       vb6d2    1.630986e+05
Cvb6d2     vb6d2    b6       8.131839e-17

* ---------------------------------------------------------------- section 7
Ra7        a6       a7r      3.176250e+00
La7        a7r      a7l      1.255272e-10
Ra7s1      a7l      a7s1     1.642917e+00
La7s1      a7l      a7s1     3.735405e-11
Ra7s2      a7s1     a7       8.184419e+00
La7s2      a7s1     a7       3.256477e-11
Rv7        v6       v7r      3.176250e+00
Lv7        v7r      v7l      1.255272e-10
Rv7s1      v7l      v7s1     1.642917e+00
Lv7s1      v7l      v7s1     3.735405e-11
Rv7s2      v7s1     v7       8.184419e+00
Lv7s2      v7s1     v7       3.256477e-11
Rb7        b6       b7r      3.176250e+00
Lb7        b7r      b7l      1.255272e-10
Rb7s1      b7l      b7s1     1.642917e+00
Lb7s1      b7l      b7s1     3.735405e-11
Rb7s2      b7s1     b7       8.184419e+00
Lb7s2      b7s1     b7       3.256477e-11
Kav7       La7      Lv7      0.253929
Kvb7       Lv7      Lb7      0.253929
Kab7       La7      Lb7      0.119496
Ca7        a7       ref      3.699354e-14
Ra7d1      a7       a7d1     2.683099e+05
Ca7d1      a7d1     ref      2.965879e-16
Ra7d2      a7       a7d2     4.892957e+04
Ca7d2      a7d2     ref      2.710613e-16
Cv7        v7       ref      3.144451e-14
Rv7d1      v7       v7d1     3.156587e+05
Cv7d1      v7d1     ref      2.520998e-16
Rv7d2      v7       v7d2     5.756420e+04
Cv7d2      v7d2     ref      2.304021e-16
Cb7        b7       ref      3.699354e-14
Rb7d1      b7       b7d1     2.683099e+05
Cb7d1      b7d1     ref      2.965879e-16
Rb7d2      b7       b7d2     4.892957e+04
Cb7d2      b7d2     ref      2.710613e-16
Cav7       a7       v7       1.109806e-14
Rav7d1     a7       av7d1    8.943662e+05
Cav7d1     av7d1    v7       8.897638e-17
Rav7d2     a7       av7d2    1.630986e+05
Cav7d2     av7d2    v7       8.131839e-17
Cvb7       v7       b7       1.109806e-14
Rvb7d1     v7       vb7d1    8.943662e+05
Cvb7d1     vb7d1    b7       8.897638e-17
Rvb7d2     v7       vb7d2    1.630986e+05
Cvb7d2     vb7d2    b7       8.131839e-17

* ---------------------------------------------------------------- section 8
Ra8        a7       a8r      3.176250e+00
La8        a8r      a8l      1.255272e-10
Ra8s1      a8l      a8s1     1.642917e+00
La8s1      a8l      a8s1     3.735405e-11
Ra8s2      a8s1     far_a    8.184419e+00
La8s2      a8s1     far_a    3.256477e-11
Rv8        v7       v8r      3.176250e+00
Lv8        v8r      v8l      1.255272e-10
Rv8s1      v8l      v8s1     1.642917e+00
Lv8s1      v8l      v8s1     3.735405e-11
Rv8s2      v8s1     far_v    8.184419e+00
Lv8s2      v8s1     far_v    3.256477e-11
Rb8        b7       b8r      3.176250e+00
Lb8        b8r      b8l      1.255272e-10
Rb8s1      b8l      b8s1     1.642917e+00
Lb8s1      b8l      b8s1     3.735405e-11
Rb8s2      b8s1     far_b    8.184419e+00
Lb8s2      b8s1     far_b    3.256477e-11
Kav8       La8      Lv8      0.253929
Kvb8       Lv8      Lb8      0.253929
Kab8       La8      Lb8      0.119496
Ca8        far_a    ref      1.849677e-14
Ra8d1      far_a    a8d1     5.366197e+05
Ca8d1      a8d1     ref      1.482940e-16
Ra8d2      far_a    a8d2     9.785913e+04
Ca8d2      a8d2     ref      1.355307e-16
Cv8        far_v    ref      1.572225e-14
Rv8d1      far_v    v8d1     6.313173e+05
Cv8d1      v8d1     ref      1.260499e-16
Rv8d2      far_v    v8d2     1.151284e+05
Cv8d2      v8d2     ref      1.152011e-16
Cb8        far_b    ref      1.849677e-14
Rb8d1      far_b    b8d1     5.366197e+05
Cb8d1      b8d1     ref      1.482940e-16
Rb8d2      far_b    b8d2     9.785913e+04
Cb8d2      b8d2     ref      1.355307e-16
Cav8       far_a    far_v    5.549031e-15
Rav8d1     far_a    av8d1    1.788732e+06
Cav8d1     av8d1    far_v    4.448819e-17
Rav8d2     far_a    av8d2    3.261971e+05
Cav8d2     av8d2    far_v    4.065920e-17
Cvb8       far_v    far_b    5.549031e-15
Rvb8d1     far_v    vb8d1    1.788732e+06
Cvb8d1     vb8d1    far_b    4.448819e-17
Rvb8d2     far_v    vb8d2    3.261971e+05
Cvb8d2     vb8d2    far_b    4.065920e-17

.ends channel
