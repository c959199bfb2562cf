# synthetic case written by tests/cases/make_plot_cases.py
* run at tt, 1.2 V, 27 C
.param ipk1=40n count1=30 ipk2=400n count2=30
