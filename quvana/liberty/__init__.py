"""Liberty writer"""
