/* hapra_maji_1 of views/lib/hapra_tt.lib at commit ee9cd66, written by char/characterise.tcl before each table had a template of its own size */
library (hapra_tt) {
  cell (hapra_maji_1) {
    area : 12.7008;
    cell_footprint : "hapra_maji";
    cell_leakage_power : 90.3358;
    leakage_power () {
      value : 91.5224;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 99.9421;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 82.0802;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 131.012;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 84.1349;
      when : "A&!B&!C";
    }
    leakage_power () {
      value : 106.898;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 93.9684;
      when : "A&B&!C";
    }
    leakage_power () {
      value : 33.1282;
      when : "A&B&C";
    }
    pin (Y) {
      direction : output;
      function : "!((A&B)|(A&C)|(B&C))";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!B&C|B&!C";
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.053715, 0.127216, 0.199193, 0.299512, 0.465077, 0.742015, 1.20326, 1.97189", \
            "0.068122, 0.141395, 0.213486, 0.313827, 0.478669, 0.753728, 1.21502, 1.98363", \
            "0.080979, 0.154442, 0.226695, 0.326919, 0.491543, 0.769457, 1.23063, 1.99918", \
            "0.091306, 0.166914, 0.239182, 0.339459, 0.504809, 0.781684, 1.24289, 2.01144", \
            "0.100068, 0.179207, 0.25153, 0.351853, 0.517306, 0.794082, 1.25531, 2.0239", \
            "0.125737, 0.224565, 0.300559, 0.401094, 0.566786, 0.84376, 1.30509, 2.07375", \
            "0.158454, 0.290601, 0.386031, 0.49821, 0.66551, 0.94279, 1.40431, 2.17309", \
            "0.18322, 0.34102, 0.4526, 0.58121, 0.76323, 1.04165, 1.50338, 2.27226", \
            "0.20353, 0.38265, 0.50893, 0.6522, 0.8516, 1.14038, 1.60248, 2.37148", \
            "0.2612, 0.50507, 0.67703, 0.86974, 1.13029, 1.49022, 1.99719, 2.76862" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0430158, 0.144168, 0.244675, 0.384523, 0.615812, 1.00214, 1.64599, 2.71904", \
            "0.039667, 0.140236, 0.240565, 0.384506, 0.615396, 1.00196, 1.64592, 2.71887", \
            "0.042822, 0.140254, 0.240685, 0.380415, 0.615846, 0.997508, 1.64115, 2.71401", \
            "0.047849, 0.141134, 0.240529, 0.380432, 0.611214, 0.997414, 1.64116, 2.71391", \
            "0.053056, 0.143457, 0.240834, 0.380452, 0.611431, 0.997502, 1.64115, 2.714", \
            "0.073578, 0.16263, 0.251368, 0.383075, 0.611433, 0.997504, 1.64115, 2.71401", \
            "0.116017, 0.212536, 0.296654, 0.414427, 0.624909, 0.99836, 1.64114, 2.714", \
            "0.146427, 0.2627, 0.35326, 0.4628, 0.65796, 1.01336, 1.64135, 2.71401", \
            "0.17287, 0.30308, 0.4003, 0.52098, 0.70304, 1.04143, 1.64989, 2.71401", \
            "0.25844, 0.43645, 0.56091, 0.70477, 0.91321, 1.23013, 1.77177, 2.75386" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.040102, 0.089437, 0.13804, 0.205409, 0.317452, 0.504145, 0.814979, 1.33306", \
            "0.055748, 0.105411, 0.153994, 0.221158, 0.33232, 0.519281, 0.827693, 1.34578", \
            "0.069093, 0.120042, 0.168713, 0.236292, 0.347357, 0.533411, 0.845638, 1.36361", \
            "0.079989, 0.134296, 0.18309, 0.250586, 0.361931, 0.548468, 0.85941, 1.3774", \
            "0.089306, 0.14839, 0.197348, 0.264942, 0.376312, 0.562908, 0.87375, 1.39175", \
            "0.117325, 0.196622, 0.253271, 0.322165, 0.43392, 0.62063, 0.93154, 1.44962", \
            "0.154457, 0.267182, 0.343337, 0.42888, 0.54835, 0.73566, 1.04684, 1.56504", \
            "0.18223, 0.32138, 0.41415, 0.51617, 0.65425, 0.8501, 1.16178, 1.6802", \
            "0.20529, 0.36615, 0.47385, 0.59099, 0.74675, 0.96162, 1.27653, 1.79526", \
            "0.27399, 0.49943, 0.65353, 0.8211, 1.03949, 1.32735, 1.71339, 2.2546" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0254553, 0.093335, 0.158159, 0.248274, 0.39716, 0.645321, 1.0599, 1.75025", \
            "0.026235, 0.090302, 0.155084, 0.2481, 0.39666, 0.645643, 1.05985, 1.75032", \
            "0.030358, 0.090738, 0.154949, 0.24476, 0.393791, 0.645657, 1.0562, 1.74666", \
            "0.035454, 0.092997, 0.155139, 0.244934, 0.394003, 0.642014, 1.05641, 1.74667", \
            "0.040487, 0.096644, 0.156968, 0.245163, 0.394023, 0.642275, 1.05613, 1.74669", \
            "0.060572, 0.119993, 0.17242, 0.252734, 0.39485, 0.642121, 1.05632, 1.74671", \
            "0.102706, 0.174096, 0.224447, 0.29449, 0.419702, 0.64905, 1.05639, 1.7466", \
            "0.133723, 0.21884, 0.2793, 0.35275, 0.46425, 0.67514, 1.06263, 1.74669", \
            "0.16097, 0.25978, 0.32654, 0.4053, 0.52286, 0.7143, 1.083, 1.74792", \
            "0.24967, 0.39565, 0.48904, 0.59011, 0.72874, 0.9315, 1.24872, 1.83602" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A&C|A&!C";
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.055123, 0.130667, 0.203006, 0.303863, 0.469341, 0.746601, 1.20792, 1.97659", \
            "0.067335, 0.143653, 0.21679, 0.317322, 0.4828, 0.759252, 1.22074, 1.9895", \
            "0.081442, 0.157127, 0.230495, 0.331394, 0.496839, 0.773995, 1.23558, 2.00439", \
            "0.103184, 0.185082, 0.25828, 0.359339, 0.5253, 0.802843, 1.26464, 2.03357", \
            "0.132972, 0.240462, 0.315838, 0.416492, 0.582529, 0.8601, 1.322, 2.09107", \
            "0.171973, 0.319417, 0.42132, 0.53361, 0.69886, 0.97567, 1.43715, 2.20615", \
            "0.2227, 0.42179, 0.56333, 0.72025, 0.92708, 1.21014, 1.66975, 2.43746", \
            "0.25876, 0.49498, 0.66467, 0.855, 1.10758, 1.44121, 1.90493, 2.67067", \
            "0.28781, 0.5541, 0.74623, 0.9633, 1.25351, 1.6381, 2.14154, 2.90544" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.043076, 0.144168, 0.244814, 0.38466, 0.615885, 1.00215, 1.646, 2.71907", \
            "0.043159, 0.144147, 0.244706, 0.384374, 0.615595, 1.00206, 1.64588, 2.71888", \
            "0.048865, 0.144184, 0.244709, 0.384376, 0.615861, 1.002, 1.64594, 2.71894", \
            "0.065406, 0.148553, 0.244776, 0.384504, 0.615846, 1.0019, 1.64593, 2.71889", \
            "0.090978, 0.176694, 0.258939, 0.387673, 0.615717, 1.00193, 1.64589, 2.71882", \
            "0.129863, 0.244571, 0.322481, 0.430198, 0.631166, 1.00217, 1.64579, 2.71888", \
            "0.18848, 0.34773, 0.45306, 0.57006, 0.7395, 1.05732, 1.65269, 2.71883", \
            "0.23679, 0.42927, 0.55752, 0.69788, 0.88399, 1.17027, 1.71188, 2.72235", \
            "0.28046, 0.49957, 0.64731, 0.80783, 1.01972, 1.30953, 1.80997, 2.76122" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.040098, 0.091229, 0.139925, 0.20796, 0.319615, 0.506355, 0.817579, 1.33568", \
            "0.05455, 0.106413, 0.155606, 0.223149, 0.3344, 0.521164, 0.831181, 1.34932", \
            "0.068709, 0.121602, 0.171024, 0.238862, 0.350102, 0.536858, 0.847876, 1.36603", \
            "0.089306, 0.152343, 0.201767, 0.269809, 0.381457, 0.568392, 0.87951, 1.39771", \
            "0.118253, 0.20569, 0.26393, 0.332291, 0.44403, 0.630982, 0.94211, 1.46033", \
            "0.15707, 0.279807, 0.362485, 0.452, 0.5703, 0.7566, 1.0674, 1.58544", \
            "0.20816, 0.37887, 0.49641, 0.62467, 0.7914, 1.00907, 1.31949, 1.83634", \
            "0.24472, 0.45094, 0.59419, 0.75206, 0.95845, 1.22697, 1.57365, 2.08877", \
            "0.27434, 0.50937, 0.67379, 0.85599, 1.09551, 1.40797, 1.80969, 2.34251" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0283702, 0.093279, 0.158132, 0.248301, 0.397187, 0.645425, 1.05986, 1.7503", \
            "0.029528, 0.093383, 0.158176, 0.248038, 0.396738, 0.645665, 1.05988, 1.75031", \
            "0.036581, 0.093716, 0.158019, 0.247958, 0.397058, 0.645633, 1.05959, 1.75028", \
            "0.05133, 0.102182, 0.160284, 0.248383, 0.397141, 0.645511, 1.05975, 1.7503", \
            "0.075331, 0.135024, 0.182034, 0.258022, 0.397805, 0.645427, 1.05986, 1.75022", \
            "0.113215, 0.197268, 0.251728, 0.314771, 0.430134, 0.65282, 1.05972, 1.75028", \
            "0.17257, 0.29455, 0.37124, 0.45313, 0.56235, 0.7401, 1.0919, 1.75058", \
            "0.2223, 0.37407, 0.46935, 0.57075, 0.70093, 0.87688, 1.18287, 1.78413", \
            "0.26682, 0.44408, 0.55573, 0.67348, 0.82455, 1.0228, 1.30755, 1.85797" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A&B|A&!B";
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.044828, 0.11886, 0.190871, 0.291119, 0.456641, 0.733493, 1.19463, 1.96318", \
            "0.071588, 0.146143, 0.218762, 0.319069, 0.484115, 0.761008, 1.22229, 1.99096", \
            "0.090922, 0.174567, 0.24699, 0.347411, 0.512903, 0.789997, 1.2514, 2.02014", \
            "0.116906, 0.228972, 0.304992, 0.405035, 0.570434, 0.8475, 1.30898, 2.07775", \
            "0.15074, 0.304429, 0.408703, 0.5224, 0.68728, 0.96349, 1.42447, 2.193", \
            "0.17483, 0.35838, 0.48499, 0.6234, 0.80517, 1.08053, 1.54064, 2.30863", \
            "0.19407, 0.40154, 0.54642, 0.70573, 0.91475, 1.19838, 1.65754, 2.42471", \
            "0.22398, 0.47051, 0.64431, 0.83771, 1.09294, 1.42891, 1.89293, 2.6582", \
            "0.24763, 0.52563, 0.72239, 0.94332, 1.23693, 1.6243, 2.12959, 2.89312" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0394782, 0.140138, 0.240581, 0.380412, 0.611183, 0.997497, 1.6411, 2.71393", \
            "0.048283, 0.140247, 0.240549, 0.380277, 0.611188, 0.997535, 1.64103, 2.71398", \
            "0.065046, 0.1463, 0.240787, 0.380271, 0.611341, 0.997533, 1.6411, 2.714", \
            "0.090495, 0.176628, 0.25696, 0.38428, 0.61147, 0.997457, 1.64118, 2.714", \
            "0.129412, 0.244828, 0.32303, 0.428911, 0.62824, 0.99776, 1.64116, 2.71391", \
            "0.16178, 0.30044, 0.39258, 0.49762, 0.67601, 1.01606, 1.64112, 2.71399", \
            "0.19074, 0.34831, 0.45387, 0.57093, 0.73925, 1.05477, 1.6488, 2.71397", \
            "0.24351, 0.43073, 0.55907, 0.69858, 0.88517, 1.1692, 1.70921, 2.71797", \
            "0.2914, 0.50397, 0.64916, 0.80951, 1.0208, 1.30969, 1.80838, 2.75776" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0337747, 0.083619, 0.131964, 0.199581, 0.311113, 0.497648, 0.808638, 1.32662", \
            "0.061612, 0.114365, 0.163254, 0.230712, 0.3417, 0.528109, 0.838973, 1.35699", \
            "0.079952, 0.145441, 0.1942, 0.261724, 0.373024, 0.559694, 0.87062, 1.38866", \
            "0.105149, 0.196739, 0.256299, 0.324508, 0.435825, 0.622365, 0.93322, 1.45127", \
            "0.138271, 0.267509, 0.352355, 0.4434, 0.56229, 0.74822, 1.05868, 1.57645", \
            "0.16173, 0.31904, 0.4238, 0.53609, 0.68123, 0.87489, 1.18453, 1.70178", \
            "0.18019, 0.36073, 0.48197, 0.61266, 0.78145, 1.00062, 1.31093, 1.82749", \
            "0.2085, 0.42755, 0.5756, 0.73696, 0.94636, 1.21688, 1.5652, 2.08002", \
            "0.23025, 0.48057, 0.65118, 0.83776, 1.08102, 1.39647, 1.80025, 2.33384" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0254278, 0.090351, 0.155062, 0.245053, 0.393811, 0.64214, 1.05641, 1.74664", \
            "0.036686, 0.091038, 0.155043, 0.245105, 0.393558, 0.642293, 1.05632, 1.74658", \
            "0.051408, 0.101086, 0.157894, 0.24493, 0.394064, 0.642306, 1.05618, 1.74667", \
            "0.075681, 0.135876, 0.181254, 0.256198, 0.394935, 0.642068, 1.05635, 1.74671", \
            "0.114375, 0.198586, 0.252594, 0.314845, 0.429514, 0.65019, 1.05622, 1.74665", \
            "0.147095, 0.25073, 0.31667, 0.38818, 0.49018, 0.6861, 1.06322, 1.74663", \
            "0.1767, 0.29713, 0.37315, 0.45487, 0.56388, 0.73972, 1.08965, 1.74711", \
            "0.23027, 0.37871, 0.47285, 0.57328, 0.70284, 0.87808, 1.1822, 1.78168", \
            "0.27942, 0.45183, 0.56075, 0.67753, 0.82718, 1.02483, 1.30785, 1.85643" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B&C";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00925229, 0.00941209, 0.00943243, 0.00946522, 0.00947839, 0.00947813, 0.0094501", \
            "0.0091148, 0.0093258, 0.00937326, 0.00941445, 0.00943998, 0.00944332, 0.00941529", \
            "0.00910118, 0.00928907, 0.00934697, 0.00938948, 0.00941957, 0.00942651, 0.00940208", \
            "0.00919229, 0.00928653, 0.00932907, 0.0093717, 0.00940394, 0.00941329, 0.00939246", \
            "0.00967094, 0.0094726, 0.00945443, 0.00944894, 0.0094483, 0.00943964, 0.00940921", \
            "0.0112008, 0.0102934, 0.0100947, 0.00992117, 0.00977701, 0.00966156, 0.00955673", \
            "0.014738, 0.0128014, 0.0122043, 0.0116138, 0.0110692, 0.010601, 0.0102153" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.00132547, -0.00125125, -0.00122382, -0.0011891, -0.00118176, -0.00118934, -0.0011826", \
            "-0.00146136, -0.00132199, -0.00129641, -0.00127955, -0.00126574, -0.0012624, -0.00125292", \
            "-0.00148511, -0.00135413, -0.00132217, -0.00130031, -0.00127528, -0.00126582, -0.0012539", \
            "-0.00142867, -0.00136731, -0.00133807, -0.00131187, -0.00128703, -0.00127231, -0.00125817", \
            "-0.00104916, -0.00123241, -0.00124817, -0.00125304, -0.00125178, -0.00124961, -0.00124412", \
            "0.000312847, -0.000536318, -0.000711306, -0.000858928, -0.00097644, -0.00106136, -0.00111996", \
            "0.00378462, 0.00178546, 0.00120615, 0.000655857, 0.000168563, -0.000231964, -0.000542135" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B&!C";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00908475, 0.00919443, 0.00920818, 0.00920883, 0.00920726, 0.00918185, 0.0091263", \
            "0.00896023, 0.00912446, 0.00915705, 0.00918362, 0.00918805, 0.00916984, 0.00911909", \
            "0.00894119, 0.00908689, 0.00912873, 0.00915625, 0.00917004, 0.00915783, 0.00911068", \
            "0.00898615, 0.00906695, 0.00910039, 0.00913139, 0.00914963, 0.00914342, 0.00910346", \
            "0.0093385, 0.00919016, 0.00917871, 0.0091754, 0.00917239, 0.00915658, 0.00911303", \
            "0.0107145, 0.00988117, 0.00971192, 0.00956509, 0.00944112, 0.00933651, 0.00923535", \
            "0.0142257, 0.0122561, 0.0116805, 0.0111257, 0.010623, 0.010192, 0.00983281" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000733497, -0.0006419, -0.000623378, -0.000558321, -0.000540703, -0.000552951, -0.000535925", \
            "-0.000938987, -0.000781351, -0.000749422, -0.000720892, -0.000704939, -0.00068756, -0.000667507", \
            "-0.00097089, -0.000824841, -0.000786154, -0.000758435, -0.000723221, -0.000705307, -0.00068319", \
            "-0.000885735, -0.000833349, -0.000802193, -0.000772714, -0.00074172, -0.000720505, -0.000697787", \
            "-0.000413648, -0.000657187, -0.000683716, -0.000696013, -0.000698201, -0.000695485, -0.000686389", \
            "0.00107222, 0.000132605, -7.218e-05, -0.000246392, -0.000384936, -0.000484007, -0.000550006", \
            "0.00455748, 0.00256504, 0.00195636, 0.00136681, 0.000838542, 0.000402663, 6.60818e-05" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A&C";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00883661, 0.00925177, 0.00932407, 0.00934582, 0.00939559, 0.00940253, 0.0093781", \
            "0.00847747, 0.00902784, 0.00916542, 0.00928797, 0.00935478, 0.00938932, 0.00938409", \
            "0.00851645, 0.00890483, 0.00906005, 0.00919448, 0.00929476, 0.00935331, 0.00936248", \
            "0.00878556, 0.00886772, 0.00897315, 0.00910026, 0.00921674, 0.00929689, 0.00932886", \
            "0.00953032, 0.00916072, 0.00913114, 0.00915121, 0.0092083, 0.00927164, 0.00930721", \
            "0.0112948, 0.0102537, 0.00998498, 0.0097516, 0.00958261, 0.00948515, 0.00942712", \
            "0.0151465, 0.0131499, 0.012489, 0.0118035, 0.0111484, 0.0105914, 0.0101637" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.00166366, -0.00136372, -0.00132664, -0.00130694, -0.00130023, -0.00130187, -0.00129913", \
            "-0.00199184, -0.00152837, -0.00145473, -0.00140257, -0.00137042, -0.00135496, -0.00134174", \
            "-0.0020445, -0.00163848, -0.00154058, -0.00146679, -0.00140973, -0.00137808, -0.00135531", \
            "-0.00198443, -0.00175061, -0.00164478, -0.00154958, -0.00147127, -0.00141793, -0.00138045", \
            "-0.00156147, -0.00169684, -0.00165368, -0.0015871, -0.00151486, -0.00145346, -0.00140582", \
            "-0.000114231, -0.00106442, -0.00120472, -0.00129725, -0.00134323, -0.001354, -0.00134867", \
            "0.00353945, 0.00117161, 0.000605636, 0.000100609, -0.000321695, -0.000644003, -0.000872846" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A&!C";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00788161, 0.00821631, 0.00822658, 0.00823202, 0.00821365, 0.00817744, 0.00810868", \
            "0.00760176, 0.00800642, 0.00808581, 0.00814525, 0.00816684, 0.00815463, 0.00810147", \
            "0.0075628, 0.00788533, 0.00798476, 0.00806305, 0.00810924, 0.00811502, 0.00807626", \
            "0.00761773, 0.00777899, 0.0078663, 0.00795563, 0.00802522, 0.0080574, 0.00803904", \
            "0.00803328, 0.00784724, 0.00786447, 0.00790687, 0.00795918, 0.00799856, 0.0079982", \
            "0.00953034, 0.00851412, 0.0083486, 0.00822168, 0.00813671, 0.00808609, 0.00804133", \
            "0.0132972, 0.0108698, 0.0102742, 0.00972358, 0.00924176, 0.00884794, 0.00854278" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "3.87762e-05, 0.000291532, 0.000339988, 0.000376275, 0.000398717, 0.00041997, 0.000439229", \
            "-0.000386098, 0.000100077, 0.000198269, 0.000270458, 0.000332209, 0.000365759, 0.000398588", \
            "-0.000422719, -1.49609e-05, 0.000106068, 0.000208515, 0.000288663, 0.000343949, 0.000388044", \
            "-0.000224759, -8.18713e-05, 2.47442e-05, 0.000135726, 0.000232605, 0.000307539, 0.000366094", \
            "0.000474756, 0.000130379, 0.000129619, 0.000170955, 0.000234141, 0.000299949, 0.000358645", \
            "0.00223264, 0.0011391, 0.000885715, 0.000688914, 0.000563461, 0.000502394, 0.00048167", \
            "0.00611991, 0.00401235, 0.0033174, 0.00262656, 0.00200823, 0.00151819, 0.0011658" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        when : "!A&B";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00602767, 0.00632703, 0.00635302, 0.00636975, 0.00637046, 0.00634985, 0.0062979", \
            "0.00583288, 0.00616118, 0.00624394, 0.00630746, 0.00634045, 0.00634024, 0.00630149", \
            "0.00590924, 0.00608833, 0.00617349, 0.00624997, 0.00629844, 0.00631143, 0.00628348", \
            "0.00620902, 0.00610631, 0.00614791, 0.00620591, 0.00625643, 0.00628142, 0.00626426", \
            "0.00699324, 0.00643952, 0.00635751, 0.00631436, 0.00630079, 0.00629698, 0.00627143", \
            "0.00882923, 0.00754477, 0.00723536, 0.00695472, 0.00672792, 0.0065645, 0.00643695", \
            "0.0128675, 0.0104175, 0.00971465, 0.00899854, 0.00831177, 0.00771035, 0.00722399" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000300678, -2.7744e-05, -3.40658e-06, 4.25148e-06, 1.10772e-05, 1.71487e-05, 1.97984e-05", \
            "-0.000484785, -0.000143529, -7.93717e-05, -3.20196e-05, -3.89966e-06, 1.23189e-05, 2.35559e-05", \
            "-0.000405878, -0.000205483, -0.000132077, -7.16223e-05, -2.97947e-05, -3.2735e-06, 1.46639e-05", \
            "-9.32812e-05, -0.000199002, -0.000152588, -9.91152e-05, -5.37824e-05, -1.98915e-05, 4.196e-06", \
            "0.0007225, 9.44918e-05, 2.79953e-05, 1.01504e-06, -1.3047e-06, 7.84347e-06, 1.93271e-05", \
            "0.00260531, 0.00115502, 0.000843637, 0.000584333, 0.000391631, 0.000262949, 0.000181131", \
            "0.00669488, 0.00401138, 0.00325925, 0.00252966, 0.00186963, 0.00132661, 0.000913453" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        when : "A&!B";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0058994, 0.00622107, 0.0062341, 0.00623618, 0.00622165, 0.00618424, 0.00611548", \
            "0.0057491, 0.0060485, 0.00612129, 0.00617233, 0.00619164, 0.00617463, 0.00611907", \
            "0.00585396, 0.00597553, 0.00605156, 0.00611424, 0.00614843, 0.00614582, 0.00610226", \
            "0.0061864, 0.00599879, 0.00602574, 0.0060703, 0.00610522, 0.0061146, 0.00608184", \
            "0.00701029, 0.00634327, 0.00624194, 0.00618151, 0.00615198, 0.00613136, 0.006089", \
            "0.00887933, 0.00746567, 0.00713167, 0.00682955, 0.0065839, 0.00640008, 0.00625452", \
            "0.0129412, 0.0103636, 0.00962955, 0.0088862, 0.00817495, 0.00755193, 0.00704276" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000113828, 0.000339277, 0.000368238, 0.000380857, 0.000393417, 0.000405464, 0.000414211", \
            "-9.11783e-05, 0.000229744, 0.000294752, 0.000346139, 0.000379011, 0.000400898, 0.000418111", \
            "-4.85609e-05, 0.00016908, 0.00024347, 0.000307038, 0.000353547, 0.000385529, 0.000409341", \
            "0.000217362, 0.000172176, 0.00022255, 0.000280043, 0.000329997, 0.000369215, 0.000399072", \
            "0.000977139, 0.000452994, 0.000397328, 0.000378251, 0.000382096, 0.000397046, 0.000414407", \
            "0.00280524, 0.00148922, 0.00119789, 0.00095373, 0.000771723, 0.000651054, 0.000576053", \
            "0.00684521, 0.00430746, 0.00358656, 0.00288167, 0.00223998, 0.00171017, 0.00130673" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.00464732;
      rise_capacitance : 0.00464954;
      fall_capacitance : 0.0046451;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00534418;
      rise_capacitance : 0.00534772;
      fall_capacitance : 0.00534065;
    }
    pin (C) {
      direction : input;
      capacitance : 0.00296965;
      rise_capacitance : 0.00296936;
      fall_capacitance : 0.00296995;
    }
  }
}
