# Written by hand for the model tests: a made-up DCO with 128 bands of equal ratio and a 2.4% fine range.
# Run: none, not from a simulation.

corner = "typical"
process = "tt"
vdd = 0.7
temp = 25.0
cscale = 1.0
wire = 1.0
fine_step_max_pct = 0.0094
time_step_s = 5e-12
provisional = false
notes = ["test input"]

[band_table]
bands = [0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23, 24, 25, 26, 27, 28, 29, 30, 31, 32, 33, 34, 35, 36, 37, 38, 39, 40, 41, 42, 43, 44, 45, 46, 47, 48, 49, 50, 51, 52, 53, 54, 55, 56, 57, 58, 59, 60, 61, 62, 63, 64, 65, 66, 67, 68, 69, 70, 71, 72, 73, 74, 75, 76, 77, 78, 79, 80, 81, 82, 83, 84, 85, 86, 87, 88, 89, 90, 91, 92, 93, 94, 95, 96, 97, 98, 99, 100, 101, 102, 103, 104, 105, 106, 107, 108, 109, 110, 111, 112, 113, 114, 115, 116, 117, 118, 119, 120, 121, 122, 123, 124, 125, 126, 127]
period_fine0_s = [1.556923076923077e-10, 1.5794329848080362e-10, 1.6022683396983737e-10, 1.6254338468889254e-10, 1.6489342797034183e-10, 1.6727744804780322e-10, 1.6969593615591747e-10, 1.721493906315687e-10, 1.7463831701656823e-10, 1.7716322816182286e-10, 1.7972464433300967e-10, 1.8232309331777794e-10, 1.8495911053450185e-10, 1.876332391426048e-10, 1.9034603015447907e-10, 1.930980425490238e-10, 1.958898433868241e-10, 1.987220079269957e-10, 2.0159511974571908e-10, 2.0450977085648662e-10, 2.074665618320892e-10, 2.104661019283661e-10, 2.1350900920974365e-10, 2.1659591067658965e-10, 2.197274423944086e-10, 2.2290424962490496e-10, 2.2612698695894118e-10, 2.2939631845141837e-10, 2.3271291775810678e-10, 2.360774682744544e-10, 2.3949066327640307e-10, 2.4295320606323974e-10, 2.464658101025138e-10, 2.5002919917704904e-10, 2.536441075340812e-10, 2.5731128003655226e-10, 2.6103147231659123e-10, 2.6480545093121485e-10, 2.6863399352027903e-10, 2.7251788896671345e-10, 2.7645793755907384e-10, 2.8045495115644376e-10, 2.8450975335572043e-10, 2.886231796613195e-10, 2.9279607765733364e-10, 2.9702930718217903e-10, 3.0132374050576864e-10, 3.056802625092454e-10, 3.100997708673152e-10, 3.145831762332151e-10, 3.191314024263563e-10, 3.237453866226802e-10, 3.2842607954776633e-10, 3.331744456727317e-10, 3.3799146341296404e-10, 3.4287812532972637e-10, 3.4783543833467766e-10, 3.5286442389735033e-10, 3.5796611825562657e-10, 3.631415726292589e-10, 3.683918534364768e-10, 3.737180425137257e-10, 3.7912123733858275e-10, 3.8460255125589507e-10, 3.901631137071884e-10, 3.9580407046339144e-10, 4.0152658386092587e-10, 4.0733183304120915e-10, 4.1322101419362016e-10, 4.19195340801978e-10, 4.2525604389458354e-10, 4.314043722978771e-10, 4.3764159289376244e-10, 4.4396899088065227e-10, 4.5038787003828684e-10, 4.5689955299638185e-10, 4.635053815071604e-10, 4.702067167218254e-10, 4.770049394710282e-10, 4.83901450549394e-10, 4.908976710041591e-10, 4.979950424279822e-10, 5.051950272559894e-10, 5.124991090671124e-10, 5.199087928897862e-10, 5.27425605512063e-10, 5.350510957962128e-10, 5.427868349978704e-10, 5.506344170897982e-10, 5.585954590903285e-10, 5.666716013965557e-10, 5.748645081223444e-10, 5.831758674412259e-10, 5.916073919342512e-10, 6.001608189428734e-10, 6.088379109269323e-10, 6.176404558278154e-10, 6.265702674368672e-10, 6.356291857691278e-10, 6.448190774424732e-10, 6.541418360622375e-10, 6.635993826113961e-10, 6.731936658463899e-10, 6.829266626986738e-10, 6.928003786820674e-10, 7.02816848305999e-10, 7.129781354947218e-10, 7.232863340125918e-10, 7.337435678954948e-10, 7.443519918885092e-10, 7.551137918899e-10, 7.660311854015283e-10, 7.771064219857737e-10, 7.883417837290657e-10, 7.997395857121128e-10, 8.113021764869328e-10, 8.230319385607787e-10, 8.34931288887062e-10, 8.47002679363373e-10, 8.59248597336702e-10, 8.716715661159652e-10, 8.84274145491939e-10, 8.970589322647141e-10, 9.100285607787735e-10, 9.231857034658071e-10, 9.365330713953746e-10, 9.500734148335297e-10, 9.638095238095213e-10]
period_fine128_s = [1.5384615384615385e-10, 1.5607045304427234e-10, 1.583269110373887e-10, 1.606159927755855e-10, 1.6293816993116782e-10, 1.65293920995853e-10, 1.6768373137936509e-10, 1.7010809350945524e-10, 1.725675069333678e-10, 1.7506247842077358e-10, 1.7759352206819138e-10, 1.8016115940491892e-10, 1.827659195004959e-10, 1.8540833907372016e-10, 1.8808896260324018e-10, 1.9080834243974681e-10, 1.9356703891978665e-10, 1.9636562048122105e-10, 1.9920466378035483e-10, 2.0208475381075752e-10, 2.0500648402380358e-10, 2.0797045645095463e-10, 2.1097728182780992e-10, 2.1402757971995026e-10, 2.1712197865060137e-10, 2.2026111623014323e-10, 2.2344563928749129e-10, 2.2667620400337784e-10, 2.2995347604556006e-10, 2.3327813070598256e-10, 2.36650853039924e-10, 2.400723380071539e-10, 2.4354329061513223e-10, 2.470644260642777e-10, 2.5063646989533716e-10, 2.5426015813888565e-10, 2.5793623746698736e-10, 2.6166546534705024e-10, 2.6544861019790416e-10, 2.692864515481358e-10, 2.7317978019671325e-10, 2.771293983759326e-10, 2.8113611991671977e-10, 2.8520077041632365e-10, 2.8932418740843243e-10, 2.9350722053575e-10, 2.977507317250678e-10, 3.02055595364867e-10, 3.064226984854893e-10, 3.1085294094191215e-10, 3.153472355991663e-10, 3.19906508520435e-10, 3.2453169915787186e-10, 3.2922376054617756e-10, 3.3398365949897633e-10, 3.3881237680803e-10, 3.4371090744533365e-10, 3.4868026076813274e-10, 3.537214607269037e-10, 3.5883554607634275e-10, 3.6402357058940396e-10, 3.6928660327443253e-10, 3.746257285954375e-10, 3.800420466955485e-10, 3.8553667362370393e-10, 3.9111074156461605e-10, 3.9676539907206114e-10, 4.0250181130554263e-10, 4.0832116027037566e-10, 4.1422464506124306e-10, 4.202134821092723e-10, 4.2628890543268486e-10, 4.324521668910696e-10, 4.387045364433323e-10, 4.4504730240937436e-10, 4.5148177173555516e-10, 4.580092702639925e-10, 4.6463114300575627e-10, 4.71348754418012e-10, 4.78163488685172e-10, 4.850767500041098e-10, 4.920899628735002e-10, 4.992045723873412e-10, 5.064220445327198e-10, 5.137438664918836e-10, 5.211715469486788e-10, 5.287066163994198e-10, 5.363506274682514e-10, 5.441051552270733e-10, 5.519717975200875e-10, 5.599521752930392e-10, 5.680479329272178e-10, 5.762607385782864e-10, 5.845922845200111e-10, 5.930442874929579e-10, 6.016184890582335e-10, 6.103166559563393e-10, 6.191405804712126e-10, 6.280920807995335e-10, 6.371730014253688e-10, 6.463852135002347e-10, 6.557306152286522e-10, 6.652111322592786e-10, 6.748287180816934e-10, 6.845853544289203e-10, 6.944830516857698e-10, 7.045238493030848e-10, 7.147098162179761e-10, 7.250430512801332e-10, 7.355256836842976e-10, 7.461598734089921e-10, 7.569478116615892e-10, 7.678917213298159e-10, 7.789938574397883e-10, 7.902565076206649e-10, 8.016819925760205e-10, 8.132726665620342e-10, 8.250309178725909e-10, 8.369591693313962e-10, 8.490598787912075e-10, 8.613355396402818e-10, 8.737886813161453e-10, 8.864218698267926e-10, 8.992377082794204e-10, 9.122388374168055e-10, 9.254279361614374e-10, 9.388077221675194e-10, 9.5238095238095e-10]
period_fine255_s = [1.5202189115232593e-10, 1.5421981526113868e-10, 1.5644951683536434e-10, 1.5871145531184338e-10, 1.6100609676992867e-10, 1.6333391402752272e-10, 1.6569538673850304e-10, 1.6809100149155656e-10, 1.705212519104425e-10, 1.7298663875570512e-10, 1.7548767002785708e-10, 1.7802486107205426e-10, 1.805987346842845e-10, 1.8320982121909106e-10, 1.8585865869885394e-10, 1.88545792924651e-10, 1.9127177758872198e-10, 1.9403717438855834e-10, 1.9684255314264312e-10, 1.9968849190786316e-10, 2.0257557709862013e-10, 2.0550440360766268e-10, 2.0847557492866593e-10, 2.1148970328058326e-10, 2.1454740973379582e-10, 2.1764932433808618e-10, 2.2079608625246173e-10, 2.2398834387685557e-10, 2.2722675498573128e-10, 2.3051198686361914e-10, 2.338447164426126e-10, 2.372256304418517e-10, 2.4065542550902396e-10, 2.4413480836391077e-10, 2.4766449594400903e-10, 2.512452155522585e-10, 2.548777050069045e-10, 2.585627127935279e-10, 2.623009982192729e-10, 2.6609333156930416e-10, 2.6994049426552693e-10, 2.7384327902760136e-10, 2.7780249003628437e-10, 2.8181894309913406e-10, 2.858934658186091e-10, 2.9002689776259884e-10, 2.942200906374188e-10, 2.9847390846330734e-10, 3.027892277524598e-10, 3.071669376896365e-10, 3.1160794031538173e-10, 3.161131507118923e-10, 3.20683497191573e-10, 3.2531992148831777e-10, 3.3002337895155765e-10, 3.3479483874311265e-10, 3.39635284036891e-10, 3.4454571222147505e-10, 3.4952713510563607e-10, 3.545805791268209e-10, 3.597070855626521e-10, 3.6490771074548667e-10, 3.7018352628007657e-10, 3.75535619264376e-10, 3.8096509251354145e-10, 3.8647306478717e-10, 3.9206067101982325e-10, 3.97729062554884e-10, 4.034794073817941e-10, 4.093128903767224e-10, 4.1523071354671175e-10, 4.212340962773566e-10, 4.2732427558406085e-10, 4.3350250636692914e-10, 4.397700616693422e-10, 4.4612823294027187e-10, 4.525783303003878e-10, 4.591216828120121e-10, 4.657596387529763e-10, 4.724935658944387e-10, 4.793248517827172e-10, 4.862549040251978e-10, 4.932851505803768e-10, 5.004170400520947e-10, 5.076520419880273e-10, 5.149916471824889e-10, 5.224373679836163e-10, 5.299907386049916e-10, 5.37653315441772e-10, 5.454266773913908e-10, 5.533124261788924e-10, 5.613121866869741e-10, 5.694276072907968e-10, 5.776603601976394e-10, 5.860121417914604e-10, 5.944846729824442e-10, 6.030796995616001e-10, 6.117989925604868e-10, 6.206443486161397e-10, 6.296175903412735e-10, 6.387205666998366e-10, 6.479551533879962e-10, 6.57323253220631e-10, 6.668267965234125e-10, 6.764677415305536e-10, 6.862480747883101e-10, 6.96169811564313e-10, 7.062349962628223e-10, 7.164457028459814e-10, 7.268040352611637e-10, 7.373121278744981e-10, 7.479721459106612e-10, 7.587862858990276e-10, 7.697567761262729e-10, 7.808858770955187e-10, 7.921758819921151e-10, 8.036291171561602e-10, 8.152479425618487e-10, 8.270347523037512e-10, 8.38991975090126e-10, 8.511220747433615e-10, 8.634275507076535e-10, 8.759109385640243e-10, 8.885748105527869e-10, 9.014217761035627e-10, 9.144544823729617e-10, 9.27675614790039e-10, 9.410878976096342e-10]

[drift]
drift_bands = [30, 90]
vdd_points = [0.665, 0.7, 0.735]
vdd_ratio = [[0.95, 1.0, 1.05], [0.94, 1.0, 1.06]]
temp_points = [0.0, 25.0, 105.0]
temp_ratio = [[1.03, 1.0, 0.94], [1.02, 1.0, 0.93]]

[detector]
detector_offset_s = 0.5e-12
detector_noise_s = 0.3e-12

[dco_noise]
white_fm = 1e-16
flicker_fm = 1e-11
