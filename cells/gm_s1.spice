* Gm units of one weight set at the smallest size, 5:7:5 with one unit a weight unit
.include gm_unit.spice
.include gm_bias.spice

.subckt gm_s1 BB0 BB1 BB2 BB3 BB4 BB5 BB6 BB7 IP IN QP QN IBIAS VDD VSS

* BB0, weight b on IP
Xbb0_ip_1 BB0 IP VBN VBP VDD VSS gm_unit
Xbb0_ip_2 BB0 IP VBN VBP VDD VSS gm_unit
Xbb0_ip_3 BB0 IP VBN VBP VDD VSS gm_unit
Xbb0_ip_4 BB0 IP VBN VBP VDD VSS gm_unit
Xbb0_ip_5 BB0 IP VBN VBP VDD VSS gm_unit
Xbb0_ip_6 BB0 IP VBN VBP VDD VSS gm_unit
Xbb0_ip_7 BB0 IP VBN VBP VDD VSS gm_unit

* BB1, weight a on IP and on QP
Xbb1_ip_1 BB1 IP VBN VBP VDD VSS gm_unit
Xbb1_ip_2 BB1 IP VBN VBP VDD VSS gm_unit
Xbb1_ip_3 BB1 IP VBN VBP VDD VSS gm_unit
Xbb1_ip_4 BB1 IP VBN VBP VDD VSS gm_unit
Xbb1_ip_5 BB1 IP VBN VBP VDD VSS gm_unit
Xbb1_qp_1 BB1 QP VBN VBP VDD VSS gm_unit
Xbb1_qp_2 BB1 QP VBN VBP VDD VSS gm_unit
Xbb1_qp_3 BB1 QP VBN VBP VDD VSS gm_unit
Xbb1_qp_4 BB1 QP VBN VBP VDD VSS gm_unit
Xbb1_qp_5 BB1 QP VBN VBP VDD VSS gm_unit

* BB2, weight b on QP
Xbb2_qp_1 BB2 QP VBN VBP VDD VSS gm_unit
Xbb2_qp_2 BB2 QP VBN VBP VDD VSS gm_unit
Xbb2_qp_3 BB2 QP VBN VBP VDD VSS gm_unit
Xbb2_qp_4 BB2 QP VBN VBP VDD VSS gm_unit
Xbb2_qp_5 BB2 QP VBN VBP VDD VSS gm_unit
Xbb2_qp_6 BB2 QP VBN VBP VDD VSS gm_unit
Xbb2_qp_7 BB2 QP VBN VBP VDD VSS gm_unit

* BB3, weight a on IN and on QP
Xbb3_in_1 BB3 IN VBN VBP VDD VSS gm_unit
Xbb3_in_2 BB3 IN VBN VBP VDD VSS gm_unit
Xbb3_in_3 BB3 IN VBN VBP VDD VSS gm_unit
Xbb3_in_4 BB3 IN VBN VBP VDD VSS gm_unit
Xbb3_in_5 BB3 IN VBN VBP VDD VSS gm_unit
Xbb3_qp_1 BB3 QP VBN VBP VDD VSS gm_unit
Xbb3_qp_2 BB3 QP VBN VBP VDD VSS gm_unit
Xbb3_qp_3 BB3 QP VBN VBP VDD VSS gm_unit
Xbb3_qp_4 BB3 QP VBN VBP VDD VSS gm_unit
Xbb3_qp_5 BB3 QP VBN VBP VDD VSS gm_unit

* BB4, weight b on IN
Xbb4_in_1 BB4 IN VBN VBP VDD VSS gm_unit
Xbb4_in_2 BB4 IN VBN VBP VDD VSS gm_unit
Xbb4_in_3 BB4 IN VBN VBP VDD VSS gm_unit
Xbb4_in_4 BB4 IN VBN VBP VDD VSS gm_unit
Xbb4_in_5 BB4 IN VBN VBP VDD VSS gm_unit
Xbb4_in_6 BB4 IN VBN VBP VDD VSS gm_unit
Xbb4_in_7 BB4 IN VBN VBP VDD VSS gm_unit

* BB5, weight a on IN and on QN
Xbb5_in_1 BB5 IN VBN VBP VDD VSS gm_unit
Xbb5_in_2 BB5 IN VBN VBP VDD VSS gm_unit
Xbb5_in_3 BB5 IN VBN VBP VDD VSS gm_unit
Xbb5_in_4 BB5 IN VBN VBP VDD VSS gm_unit
Xbb5_in_5 BB5 IN VBN VBP VDD VSS gm_unit
Xbb5_qn_1 BB5 QN VBN VBP VDD VSS gm_unit
Xbb5_qn_2 BB5 QN VBN VBP VDD VSS gm_unit
Xbb5_qn_3 BB5 QN VBN VBP VDD VSS gm_unit
Xbb5_qn_4 BB5 QN VBN VBP VDD VSS gm_unit
Xbb5_qn_5 BB5 QN VBN VBP VDD VSS gm_unit

* BB6, weight b on QN
Xbb6_qn_1 BB6 QN VBN VBP VDD VSS gm_unit
Xbb6_qn_2 BB6 QN VBN VBP VDD VSS gm_unit
Xbb6_qn_3 BB6 QN VBN VBP VDD VSS gm_unit
Xbb6_qn_4 BB6 QN VBN VBP VDD VSS gm_unit
Xbb6_qn_5 BB6 QN VBN VBP VDD VSS gm_unit
Xbb6_qn_6 BB6 QN VBN VBP VDD VSS gm_unit
Xbb6_qn_7 BB6 QN VBN VBP VDD VSS gm_unit

* BB7, weight a on IP and on QN
Xbb7_ip_1 BB7 IP VBN VBP VDD VSS gm_unit
Xbb7_ip_2 BB7 IP VBN VBP VDD VSS gm_unit
Xbb7_ip_3 BB7 IP VBN VBP VDD VSS gm_unit
Xbb7_ip_4 BB7 IP VBN VBP VDD VSS gm_unit
Xbb7_ip_5 BB7 IP VBN VBP VDD VSS gm_unit
Xbb7_qn_1 BB7 QN VBN VBP VDD VSS gm_unit
Xbb7_qn_2 BB7 QN VBN VBP VDD VSS gm_unit
Xbb7_qn_3 BB7 QN VBN VBP VDD VSS gm_unit
Xbb7_qn_4 BB7 QN VBN VBP VDD VSS gm_unit
Xbb7_qn_5 BB7 QN VBN VBP VDD VSS gm_unit

* REPLICA, 16 inverters among the units
Xreplica_01 RO VBN VBP VDD VSS gm_replica
Xreplica_02 RO VBN VBP VDD VSS gm_replica
Xreplica_03 RO VBN VBP VDD VSS gm_replica
Xreplica_04 RO VBN VBP VDD VSS gm_replica
Xreplica_05 RO VBN VBP VDD VSS gm_replica
Xreplica_06 RO VBN VBP VDD VSS gm_replica
Xreplica_07 RO VBN VBP VDD VSS gm_replica
Xreplica_08 RO VBN VBP VDD VSS gm_replica
Xreplica_09 RO VBN VBP VDD VSS gm_replica
Xreplica_10 RO VBN VBP VDD VSS gm_replica
Xreplica_11 RO VBN VBP VDD VSS gm_replica
Xreplica_12 RO VBN VBP VDD VSS gm_replica
Xreplica_13 RO VBN VBP VDD VSS gm_replica
Xreplica_14 RO VBN VBP VDD VSS gm_replica
Xreplica_15 RO VBN VBP VDD VSS gm_replica
Xreplica_16 RO VBN VBP VDD VSS gm_replica

* BIAS
Xbias IBIAS VBN VBP RO VDD VSS gm_bias

.ends gm_s1
